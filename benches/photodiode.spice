* bench photodiode
.subckt photodiode pd vssa iph=10n
xcapacitor pd vssa cap_cmim w=8.11u l=8.11u $ 100 fF at 1.5 fF/um2 plus edge
xclamp vssa pd dantenna w=3u l=3u $ 9 um2: holds 1 uA at -0.66 to -0.79 V, adds 5 fF at reset
iphoto pd vssa dc {iph}
.ends photodiode
