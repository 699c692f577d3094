Design failures
===============

Each entry is a failure met while the channel was brought up, with its cause and the fix taken. Figures are from schematic runs of the named bench.

Latch and comparator
--------------------

Comments after device parameters
   A comment written with ``*`` after a device's parameters broke the subcircuit's parsing (no .subckt found). Comments now stand on their own line or after ``$``.

Slow first decision (457 ns)
   Long M9, M10 and M12 loaded n1, and a shared long M11 put about 77 fF of channel on its source. The switching devices are now minimum size, with the current limits (M16, M13, M11) in their supply paths.

Reverse current through M2 at re-arm
   Pulling the latch input straight to vdda at reset drove M2 backwards, drawing about 36 uA through M2, M1 and M3, and over-charged M3's gate so that the latch fired right after reset. M17, gated by out, now sits in series with the pull-up, so the pull-up stops once out is high.

Shared path of M10 and M11 (103 ns)
   With M10 discharging through M11, the latch input, out and M11's channel capacitance fell together. M10 got its own path to vssa.

Re-arm failure at ss_cold
   With M10 on its own path and unlimited, the re-arm from the decided state failed at ss_cold. M18, gated by rst_b, opens M10's path while rst_b is low.

Supply spike at the decision (9.5 to 14 uA)
   Charging n1 through M7a from vdda drew a spike when the latch input snapped to 0 through M12. M7a is now fed from a node held by a 7 um by 7 um cap_cmim and refilled through M19, and the crossing peak fell to 1.8 to 2.9 uA.

Half-tripped armed latch at ff_hot
   The armed n1 sat at 0.47 V at ff_hot, with about 0.6 uA extra, because M11 acts as a resistor of about 1.3 Mohm and the M7 stack switches softly. The trip was moved further below vdda (M7 at 0.3 um by 2 um plus M19's drop). The armed n1 is now 0.17 V at ff_hot and the latch draws about 130 nA.

Wrong sheet resistance for rppd
   rppd was first sized at 1360 ohm/sq, which is rhigh's value. rppd is about 260 ohm/sq, so the source resistor was resized.

Reset switch and bench photodiode
---------------------------------

Reset switch too narrow
   At w = 0.3 um the reset left pd 12 to 16 mV below vdda under 1 uA of photocurrent. The switch was widened to 0.6 um.

Clamp deeper than -0.5 V
   No dantenna reaches -0.5 V without adding tens of fF to pd (100 um2 is already about 94 fF at zero bias). The 9 um2 diode holds 1 uA at -0.66 V (ff_hot) to -0.79 V (ss_cold) and adds 5 fF.

Idle window too late
   The pixel current keeps falling after the decision, so a window from 4 to 6 us read 2.0 nA against 7.3 nA from 3 to 4 us. The window was moved to 3 to 5 us, which opens as pd settles and gives the higher figure.

Crossing slope off at the outer corners
   With a fixed photocurrent the slope was 0.090 V/us at ss_cold and 0.112 V/us at ff_hot, because the cmim follows the cap corner. The crossing bench scales the photocurrent with the kit's cap_carea and now gives 0.099 to 0.102 V/us.

Crossing slope read across the decision
   The slope figure first spanned the decision and read 0.117 V/us, because pd falls faster once the tail is cut. It is now taken over the 100 mV before the crossing.

Offset operating point
   Four of 30 seeds fell back to a transient operating point. rst_b now starts low, so the latch is in reset at the operating point.

Reset switch stress under ordinary light
   With pd clamped by the substrate diode the reset switch held 4.27 V from gate and source to drain at ff_hot (idle bench), beyond the kit's 3.3 V rating. An anti-blooming hv NMOS (drain on vdda, source on pd, gate on vdd_logic) now holds pd near 0.37 V (tt) to 0.53 V (ff_hot). The idle bench gave 3.07 V at ff_hot. The idle current rose from 0.6 nA to 8.9 nA at ff_hot because the new device carries 1 uA of photocurrent at about 3 V drain to source, where the kit's model gives about 0.55 % of it as substrate current (5.5 nA at tt in an operating point of the device alone).

Transient stop at the dantenna clamp
   Transients at the mid-scale photocurrent in which pd fell through about 78 mV stopped with 'timestep too small' at the internal node of the kit's dantenna (a run at 1 uA passed). The kit's darea model carries a soft-breakdown term that ngspice adds only beyond -3 n Vt, which makes a 37 pA step in the diode current there (seen in a DC sweep of the diode alone). A dpantenna clamp was tried and stopped in the mid-scale run as well. With pd held up by the anti-blooming device the diode no longer came near 78 mV in a frame, and the mid-scale run completed, but the startup run still stopped at 0.6 us, when the rising vdd_logic turned the anti-blooming device on and lifted pd from the clamp through 78 mV. The bench photodiode's clamp is now the n+ to substrate junction of an hv NMOS whose other terminals are all on pd, which holds 60 nA at -0.69 V and 1 uA at -0.77 V (a transient of the photodiode alone).

Reset switch stress when cold
   ``make crossings`` found the reset switch holding 3.306 V at ff, 0 C with vdd_logic 1.08 V (idle, schematic) against 3.3 V, because the anti-blooming device's threshold rises when cold and pd sat at 0.29 V under strong light. That device is now 1.2 um wide and carries the photocurrent at a smaller overdrive: 3.26 V there (idle, reset switch and comparator extracted). The case is kept as the own row hv_device_voltage_cold_split.

Reset switch stress at the slow corner with vdda at 3.6 V
   ``make crossings`` found the reset switch holding 3.32 V (ss, 70 C) and 3.34 V (ss, 0 C, fast passives) from gate and source to drain under strong light with vdda at 3.6 V, against 3.3 V (idle, extracted), and the own row hv_device_voltage_slow_high read 3.344 V at ss_cold with vdda 3.6 V. The anti-blooming device (1.2 um by 1 um) held pd at only 0.256 V there, because its source sits above the substrate and the body effect raises its threshold when slow and cold. Operating points of the device alone carrying 1 uA showed that width alone moves the clamp little (0.288 V at 4 um by 1 um), while a short channel lifts it (0.311 V at 2 um by 0.45 um, 0.326 V at 4 um by 0.45 um). The device is now 4 um by 0.45 um. It leaks under 0.1 pA with pd at vdda (ff, 70 C) and adds about 1.6 fF to pd (the calibration pixel read 124.0 fF at tt against 122.4 fF), so the transfer photocurrents now scale with c_photodiode plus 14 fF. The row reads 3.274 V (idle, reset switch extracted).

Mid-scale light at code 142
   With the wider anti-blooming device the mid-scale bench read code 144 and pixel_power failed at 4.039 uW against 4 uW at tt (counter 1.927 uW, analog 2.094 uW), where it had read 3.9995 uW at code 142. The two extra counts and 62 ns more of the armed comparator account for the 40 nW. The cause lay in the bench: its photocurrent (50.3 nA) had been sized for the 110 fF photodiode alone, while pd carries 122 to 124 fF with the comparator's input and the reset switch, so the mid-scale figures had all been taken at code 142 (56 % of the window) instead of code 128. The mid-scale light now scales with c_pixel and the supply as the transfer bench's third pixel does.

Buried layer under the taller reset switch
   With the nwell of the reset pmos drawn to the height of the wider anti-blooming device, the kit's deck derived an n+ buried layer under the nwell and flagged it as narrower than 1 um (NBL.a, two markers beside the nwell tie). The nwell keeps its old height, since it needs to hold only the pmos and its tie, and DRC is clean.

Fixed reference and the replica trip
------------------------------------

Trip taken from vdda
   With vref fixed at 1.5 V the first cut's trip followed vdda while the armed level followed vref, so the gap shrank to 0.39 V at ff_hot (decision 105 ns before the crossing) and grew to 1.19 V at ss_cold (93.8 ns step delay). The preamp's output is now clamped one vsg of m30 above the balance node, and the latch copies that level with m31 (the same device at the same current density, gate on the balance node) and stacks one vsg of m7a on it. m7 is one eighth of m7a, and the trip comes where m7 reaches m11's 200 nA, a fixed ratio above its armed current. The decision bench gives a gap of 0.30 to 0.34 V and a step delay of 57.7 to 66.0 ns at the three corners.

Replica stack too weak for m7
   With a 50 nA replica, 20 fF on feed and a 100 nA trip current, feed sagged with the stage at the decision and n1 never rose (delay 259 ns at tt, none at ss_cold). A 100 fF cap and 50 nA gave 73 ns but kept 50 nA flowing into feed for about 3 us after each decision. The replica now carries 100 nA on 50 fF, and feed is cut from both m20 and the stack once decided (m26, m21), so it keeps its charge for the next frame and nothing on vdda conducts.

Gate capacitance of a density-matched replica
   A replica nmos matched to m3 at 50 nA (1 um by 48 um) put about 300 fF on its node, which then charged for microseconds after every decision. The replica follower m31 now takes its gate from the preamp's own balance node, so no nmos copy of m3 is needed.

Supply spike through the keeper
   A keeper on n1 straight from vdda drew a 35.7 uA peak at the decision (crossing bench, tt). The keeper now shares m16's limit with m9 and m14, and the crossing peak is 2.0 to 3.4 uA.

Transfer codes past the window
   With the clamp holding the preamp tail, the input pair's gate no longer follows pd, so pd carries about 12 fF more over its swing (the calibration pixel read 122 fF at tt). The darkest transfer pixel then crossed after the window at ss_cold and ff_hot. The transfer photocurrents now scale with c_pixel (c_photodiode plus 12 fF, 14 fF since the anti-blooming device was widened).

Operating point with the column reference
   The transfer run stopped with 'timestep too small' at node vref at tt once vref came through 1 kohm. The bench reference now carries 200 fF of cap_cmim for the column line.

First frame after power-up
   The rails' ramp left vbp near vdda, and the mirror's 50 nA into a column's gates brings it down at about 35 mV/us, so neither pixel decided in the first frame (startup bench with vbp loaded as by 16 pixels, code 255 against 142 at tt). The bias mirror now carries a pull-down (m4 to m8) that acts while a copy of its diode carries less than half its current. The first frame read 141 against a settled 142 at tt, 137 against 138 at ss_cold and 147 against 148 at ff_hot.

Bright first frame after power-up
   A pixel at the transfer bench's brightest light (code 16) was added to the startup bench with the power-up order of that time, and its first conversion missed the start-up row at ss_cold (signoff sim startup at tt, ss_cold and ff_hot, comparator, reset switch and bias mirror extracted). With rst_b following the rail and a first reset from 1 us to 2 us it read 22 against a settled 15 and a computed 15.19 (6.81 LSB), and with rst_b low from power-up to the first t0 at 2 us it read 20 (4.80 LSB). At tt the two read 16 and 15 against 15.43, and at ff_hot 15 and 15 against 15.97. cfeed starts at 0 V and m20 charges it through m26 only while the latch is armed. At the first t0 it held 0.76 V and 0.83 V at ss_cold (0.90 V and 1.05 V at tt, 1.20 V and 1.35 V at ff_hot) against 2.34 V, 2.11 V and 1.82 V once settled. M7 draws its trip current from feed, so a decision due about 0.5 us after t0 comes late, while at mid-scale feed has charged before the decision and the bench's two mid-scale pixels read within 0.73 LSB at ss_cold in the same run. No circuit was changed. The datasheet now asks for a power-on reset, with rst_b and rst_n held low until at least 11 us after both rails are in range, and the startup bench holds its judged pixels in reset until the t0 at 12 us. Under that hold the code-16 pixel read 15, 14 and 15 against 15.52, 15.26 and 16.06, and the mid-scale pixel 143, 140 and 149 against 143.43, 139.80 and 149.08, at tt, ss_cold and ff_hot (1.26 LSB at worst). The bright pixel with only the 1 us first reset stays in the bench, where it read 16, 23 and 15 (7.74 LSB at ss_cold).

Rail excursions at the reset edges
   The whole-frame device-voltage figure found n1 coupled to 3.696 V at the reset's fall and out at 3.667 V at its rise at ff_hot (vdda 3.6 V), against 3.63 V. Three attempts are recorded. (1) m13 narrow and long (0.15 um by 5 um): its channel coupled the rst_b edge into out, 3.81 V. (2) weak bleeders on the m10 and m12 sources, so that they follow n1 down instead of holding 1.8 V: 3.79 to 3.84 V, out dipping to -0.24 V as m18 turned off. (3) two slow inverters with small switches behind long limiters between rst_b and m13, m18 and m24, so the latch sees edges of about 30 ns: 3.648 V at ff_hot (n1 at the re-arm), 3.39 V at tt, 3.13 V at ss_cold. (4) on the drawn comparator (idle bench, extracted): the second slow inverter still switched rearm_b in about 3 ns at ff_hot, because its gain sharpened the slow edge on reset, and n1 falling at the re-arm kicked the weakly held rearm_b to -0.11 V (3.713 V across m42). The cap moved from reset to rearm_b (crearm, 5 um by 5 um), which gave 3.643 V at ff_hot, 3.645 V with vdd_logic 1.08 V, 3.35 V at tt and 3.05 V at ss_cold. The worst pair is now m45, the limiter of m41, whose drain the 1 ns rst_b edge pulls to -43 mV through m41's gate while its own gate sits on vdda. The row stays pending with that figure.

Drawn comparator
----------------

Slow decision once wired (208 to 329 ns)
   The first drawn comparator (38.8 um by 29.7 um) gave a step delay of 228, 208 and 329 ns at tt, ss_cold and ff_hot (comparator bench, extracted) against 53, 51 and 57 ns on the schematic. The stage carried 9.6 fF of wiring and n1 15.3 fF. m7 draws its trip current from feed, which only cfeed (50 fF) held, so over a slow decision feed fell 0.57 V with the stage and m7 gained almost no drive. Runs of that extracted netlist with one change each gave 92 ns with cfeed at 200 fF, 95 ns with the wiring on stage and n1 halved, 99 ns with m11 at half its current, and 58 ns with the first two together (tt). cfeed is now 200 fF, and the cell was redrawn at 38.7 um by 17.8 um with the first latch stage beside the pair's output: stage 6.0 fF, n1 2.7 fF, and 54 to 61 ns at the three corners (comparator bench, extracted).

Dummies on a signal net
   The mirror's end dummies were tied to balance, and the extraction gave one of them a 9 um2 junction on balance, the area of the substrate tap beside it. Dummies now sit on vssa. The junction moved the step delay by 2 ns only.

Supply spike from the latch output's edge
   Once the estimated wire loads left the schematic, the crossing peak rose to 5.13 uA at ss_cold (5.77 uA at tt with cfeed at 200 fF). The peak is a displacement current of about 0.3 ns: out fell in about 1 ns and en_b rose as fast, so the wells and gates of the devices on those nets moved charge through vdda in both directions. m10 is now 0.15 um by 2 um, so out falls over a few ns, and the peak is 2.2 to 3.1 uA (crossing bench, schematic) and 2.3 to 2.9 uA with the comparator extracted. A long m18 (l = 6 um) gave 2.3 uA but coupled rearm_b's edge into out, which fell to -0.2 V at the re-arm (3.81 V whole-frame). A long limiter under m18 gave 2.6 uA but left out at -0.17 V, because the weak path could not pull it back.

Probe names under the pixel
   signoff renames a probe into a drawn block's flat netlist (xcomparator.xlatch.n1 to xcomparator.xlatch_n1) when the block's instance is at the deck's top level, but it left v(xpixel.xcomparator.xpreamp.tail) as written, and the idle run stopped with no such vector. The idle and mid-scale benches now place the pixel's three blocks and its two wire loads themselves.

Column bias
-----------

Neighbours' decisions and re-arms on the shared vbp
   Every pixel's tail m6 and trip replica m20 had their gates on the column's vbp, about 190 fF a pixel, and their drains swing by about 1 V whenever en_b switches. In a column of 16 on one mirror, neighbours deciding together a few LSB before a mid-scale pixel pushed vbp up by tens of mV, and after a lit frame the re-arm of every lit pixel pulled it down by about 25 mV at t0, which the mirror's 50 nA restored only over microseconds. The first column bench had its neighbours dark before the judged frame, which hid the second case. The same deck with the 15 neighbours crossing together 6 LSB before the judged pixel (tt, schematic) stopped with a time step too small at vref as the neighbours decided (see below). Each comparator now samples vbp through m50 while rst_b is low and holds it on its own tail and replica gates through the integration, so a neighbour's kick never reaches a pixel that is still armed. The same deck then ran through and moved the judged decision by +0.11 ns after a dark frame and -0.22 ns after a lit one, against the dark reference (signoff sim column, tt, schematic).

Bias drift over lit frames
   With m50 alone, a decided pixel's held gates met vbp as soon as rst_b fell, about 30 ns before its re-arm took its tail's kick back, so every reset after a lit frame held vbp up for that time and the mirror's diode drew a little charge off it. The held bias then fell by 1.5 mV after the first lit frame and less after each further one, 6.7 mV below the reference after five lit frames, and the judged pixel decided 3.3 ns (0.10 LSB) early in the dark frame that followed (column_full_b at tt, extracted comparator, with the diode at five sixths of the reference as in attempt 1 below). m51, on en_b in series with m50, now keeps a decided pixel's held gates apart from vbp until its re-arm. The column's own document gives the figures with m51.

Latched power-up sense
   The power-up sense (m4 and m5 of the bias mirror) draws 25 nA for the whole frame. A first attempt to stop it once vbp had settled cut m5 through a switch driven by the pull-down's own gate and left a 2 nA sink to hold sense high, so that the branch would act again only if vbp rose about 0.1 V above its level. The mid-scale deck then found no operating point, and in the startup bench at tt the branch latched off during the ramp itself, because vbp, no longer loaded by the column's gates, followed its settled level. When the column's held biases (about 3.18 V) met vbp at the first reset, the 2 nA sink needed microseconds to pull sense down, vbp stayed at 3.19 V through the reset, and no pixel decided in 14 us. The mirror keeps the always-on sense, and the 25 nA branch stays listed as not yet built.

Pixel power
   The pixel met its 4 uW by 0.5 nW at code 142 and by 0.28 uW at code 128, with 3.6 uW as the target.

Attempt 1
   The bias diode carried five sixths of the reference (m2 4.8 um long against m1's 4 um), so that every tail and replica on vbp drew five sixths of its current. With the bias sample the mid-scale pixel drew 1.553 uW on the analog rail and 3.292 uW in all at tt (mid-scale deck run by hand on the extracted comparator and mirror, KLU). The model bench's 8 V/us ramp at ff_hot then decided 100 ns after the reset's release, 163 ns before its input crossed vref. The sample's opening lowers the held bias, so the tail stood at about three quarters of its 600 nA while the stage climbed back above the trip. Copies of that ramp decided after the crossing with the diode at 1:1, with the sample's switch held closed, or with 200 fF more on the held node. Reverted.

Attempt 2
   With the diode at eleven twelfths (m2 4.36 um), the pixel drew 3.399 uW (same deck), and the 8 V/us ramp at ff_hot decided 39 ns after its crossing. A 10 V/us ramp then fired at the release, where the design before the sample held up to 10 V/us and failed at 12 V/us, so the margin to the brightest codes at ff_hot shrank. Reverted.

Attempt 3
   The diode stays at 1:1. The charge that the sample releases as it opens lifts each held bias, and the armed current fell from 0.76 uA to 0.64 uA at tt. The mid-scale pixel drew 1.764 uW on the analog rail and 3.504 uW in all at tt (same deck), and the 10 V/us ramp at ff_hot decided 38 ns after its crossing, as before the sample. The latched power-up sense above was also tried toward this target.

Latch firing at the release on steep ramps
   Copies of the model bench's ramp deck at ff_hot fired the latch at the reset's release, about 40 ns after it and before the crossing, for input slopes of 12, 16 and 32 V/us, with and without the bias sample. Such slopes belong to codes below about 6, where the code then reads 1 or 2. No bench judges them. The transfer bench's brightest pixel (code 16) falls at about 3.7 V/us and the model bench's steepest ramp is 8 V/us.

Counter
-------

Kit Verilog models in Icarus
   Icarus 13 rejects 68 ifnone edge-sensitive path lines in 17 kit cells. All of them carry zero delays, so they are dropped from a copy that the build makes.

Race in the gate-level testbench
   The testbench counted 57 instead of 56 because dec changed in the time step of a clock fall and the zero-delay gates raced. The controls now change a quarter period after the clock fall.

Unknown code at the start of the RTL testbench
   rst_n set low in its declaration gives no negedge event, so code started unknown. The testbench starts rst_n high and then drops it.

Inverters beside each flop
   The first synthesis gave 27 cells (sg13g2_dfrbpq_1 and 14 inverters). The flops without Q_N are now excluded, so each stage uses its own Q_N, and the counter has 13 cells.

Two counters in one co-simulation
   A second d_cosim instance in one ngspice run crashed ("this VVP simulation has already run"). The five counters of the transfer bench were then co-simulated as one Icarus module (counter_bank), which slowed the run more than tenfold. The transfer bench now records each pixel's decision time, and the same module is replayed in Icarus from those times after the run.

Extra count at the reset release
   With rst_n leading a clock fall by 0.6 ns or more the counter added a count, and the frame released rst_n only 0.25 ns after the fall. rst_n now rises a quarter period after the fall, in the middle of the clock's low phase, and t0 is taken at that fall.

Counter power
-------------

The counter power row (at most 1 uW at mid-scale, typical) is below the floor of the kit's flip-flops. Each attempt is recorded here. The row stays pending.

Attempt 1
   13 cells, the clock gate as a NAND2 of clk and rst_n followed by a NOR2 with dec. The gate kept toggling after dec and drew 295 nW while held. Frame power 1.90 uW at tt (the counter alone at transistors over one mid-scale frame).

Attempt 2
   The enable kept as its own net, so clk passes one AND2 and the gate holds still after dec (2.3 nW held). Frame power 1.71 uW at tt in the same run, and 1.85 uW in the midscale bench (two frames at code 139, schematic). The kit flip-flop costs about 134 fJ a count, about two flop clock cycles for each count of a ripple counter.

Attempt 3
   The counter now comes from the kit's stock flow with its routed wiring extracted (about 52 fF over 25 nets), which raised the mid-scale figure to 1.986 uW and the pixel to 4.085 uW (signoff sim midscale, tt, code 142). Runs of the counter alone put the saturation gate and its inputs at about 8 fJ a count and the wiring at about 9 fJ a count. Stage 1 is now clocked by stage 0's next state, the output of the saturation gate, so stage 0 needs no inverted output and takes the kit's Q-only flip-flop (sg13g2_dfrbpq_1), which the flow swaps in after synthesis. The counter drew 1.900 uW and the pixel 3.9995 uW in the same bench, so pixel_power is met by 0.5 nW only. Denser floorplans moved the wiring's estimated share between 6.6 and 10.5 fJ a count without a trend, and none was kept. These three attempts leave the row out of reach with the kit's flip-flops. Once the mid-scale bench converted at code 128 instead of 142 (see the bench's entry under the reset switch), the same counter drew 1.715 uW there (signoff sim midscale, tt).

Simulation
----------

Timestep too small in the clock buffer
   After the bench photodiode and the rst_n release changed, the mid-scale run stopped with 'timestep too small' inside the kit's sg13g2_buf_1 that drives the clock (at 4.8 us), although an earlier run of the same frame had passed. Slower clock edges (1 ns) and the default reltol each stopped earlier (2.5 us and 2.1 us). A shunt of 1 Tohm from every node to ground (rshunt=1e12 in the simulator options) let the same deck pass, and it is now set for every bench. It adds at most a few pA to any node, against 27 nA of the darkest conversion's photocurrent and the 20 nA idle limit.

Timestep too small again at the clock's edges
   Once the photocurrents were scaled with the cap corner, the mid-scale frame stopped again with 'timestep too small' in the same clock buffer, with 0.5 ns edges on the clock source. The source edges are now 0.2 ns, with the same mid-edge times, and the mid-scale, transfer and startup benches run through at every corner they name.

Operating point of the transfer deck at ff_hot
   The transfer deck (five pixels, a calibration pixel and six replica comparators) found its operating point at ff_hot only by ngspice's transient fallback, after gmin and source stepping failed. Dropping any one group of instances let gmin stepping converge, and larger iteration limits did not. The pixels' frame now starts in reset (rst_b low for the first 2 us, from 1 us before), which holds pd at vdda and every pixel latch in its reset state, and gmin stepping converges (signoff sim transfer at ff_hot, schematic: 0.62 LSB, 0.67 LSB before). The replicas keep their reset from 1 us to 2 us, for the reason below.

Timestep too small at the decision
   With the bias mirror extracted, the offset run stopped with 'timestep too small' at node iref in 4 of 90 mismatch runs, and changed latch sizes stopped the decision run at tt (node iref) and the idle run at ss_cold (node vref). The simulator's absolute current tolerance was 1 pA, near the nA currents of the reference branch. An abstol of 1e-14 let those runs complete, but the whole run with the drawn comparator then stopped at node vref in the mid-scale run at tt and the transfer run at ss_cold, and ``make crossings`` in the idle run at ff, 0 C, 3.0 V with vdd_logic 1.08 V. An ideal resistor in place of the reference's rsil let the idle case pass, so the kit resistor's model takes part. With abstol = 1e-13 the decision, idle, mid-scale and transfer cases that had stopped all completed (reltol 5e-5 did as well, more slowly), and abstol = 1e-13 is now set for every configuration. The next whole run still stopped at vref, in the transfer run at tt. The rsil model has a thermal node that floats while self-heating is off (sw_et = 0), held only by the simulator's 1 Tohm shunt. The reference's rsil now runs with self-heating on, which ties that node through the model's thermal resistance, and the idle case that had stopped then completed. The transfer run at tt still stopped at vref at 6.0 us in the whole run (clean clone, extracted comparator), as pixel 3 decided 4 ns after its ramp replica. The same stop came at the same instant with itl4 at 40 and 100 and with an ideal 200 fF capacitor in place of the column line's cap_cmim, so neither the iteration limit nor the MIM capacitor's 55 mohm series resistor is the cause. The node named is the first unsettled node in ngspice's order, and vref comes early in it, so the stop may lie in any device of the deciding comparator. A 5 ns step ceiling, a 2 ns ceiling, reltol 5e-5 and trapezoidal integration each let the tt run complete, but the 5 ns ceiling then stopped ss_cold and ff_hot at vref. The transfer run now holds the step to 1 ns with breakpoints every 250 ns, as the column bench does, and with the replicas' reset below it completed at all three corners (signoff sim transfer, extracted comparator: 0.88, 0.76 and 0.44 LSB at tt, ss_cold and ff_hot). The cause inside the comparator was not found, so a later change of the deck can stop it again.

Reset held low through power-up
   With the same change applied to the replicas, the startup run at ff_hot failed: the step replica, held in reset while the rails ramped, decided at the reset's release at 2 us instead of after its step at 5 us. During reset M18 cuts M10, so out rises as soon as M9 conducts at all, and M17 then stops the re-arm. At power-up n1 was still at 2.4 V and the stage at 1.83 V when out rose, because vbp was still settling (3.34 V at 1 us, 3.17 V at 2 us) and the preamp tail carried little current. At the release M10 pulled out down and the latch fired. With rst_b following the rail (the startup bench) the latch decides during the ramp and the reset re-arms it, and the first conversion is within 0.1 LSB at ff_hot. The fix must re-arm the latch from any state it wakes in, not only from a decision. m17 is gone, and m13 behind its limiter m13b now pulls out high whenever rst_b is low, whatever the latch holds. The startup bench then carried a mid-scale pixel with rst_b held low through the ramp beside one whose rst_b followed the rail, and both converted at every corner.

Replicas that started decided
   The step and ramp replicas of the conversion benches started with rst_b high, and the operating point found them decided, with en_b high and cfeed empty. Their reset from 1 us to 2 us re-armed them, but m20 charges cfeed on 100 nA less what the trip replica draws, and at ss_cold cfeed stood at 0.65 V at 2 us and 2.03 V at 5 us against 2.26 V in a pixel. The transfer run's step replica then took 94.5 ns at ss_cold against 53.9 ns on the decision bench, ramp replica 5 decided 957 ns after its crossing, and transfer_accuracy read 1.85 LSB there. The replicas now start in reset from 0 to 2 us as the pixels do, and the step took its usual time (transfer at ss_cold 0.76 LSB, ramp error 0.43 LSB). After a real power-up cfeed charges from 0 V in the same way, which the power-on reset covers (bright first frame after power-up, above).

Timestep too small in the coincidence run
   The coincidence deck (nine counters at transistors, dec swept across one clock edge) stopped at the second clock edge with 'timestep too small' (vbench#branch) when its step was held to 10 ps. With ceilings of 5 ps, 20 ps, 50 ps and 0.2 ns it ran through, and the deck now uses 0.2 ns. The sweep first ran from -100 ps to +100 ps about the edge, but at ss_cold only its last point came after the count changed, so it now runs from -75 ps to +125 ps in 25 ps steps.

Timestep too small at vref in the mid-scale run at ff, 0 C
   Once the mid-scale light converted at code 128, ``make crossings`` stopped the mid-scale run at ff, 3.6 V, 0 C at 6.06 us, as the converting pixel decided, with "Timestep too small ... trouble with node vref" (comparator, reset switch and bias mirror extracted). The other five crossings ran through. Copies of the stopped deck cut at 6.3 us were run with one change each: the reference resistor with self-heating off, an ideal 1 kohm resistor in its place, an ideal 200 fF capacitor in place of the column line's cap_cmim, trapezoidal integration, and the calibration pixel and step replica left out. Each ran through, and the unchanged copy stopped at the same instant. A copy that saved every node up to 6.0597 us showed dec at 0.35 V and en_b at 0.68 V, both rising at about 1 V/ns, and nothing beyond the rails. No single device or setting is shown to cause the stop, since any change to the deck moves the time steps. A whole copy with trapezoidal integration ran the 20 us through and converted within 0.17 LSB. Note that the transfer deck's breakpoints every 250 ns fell on the clock's own edges while the clock was in that deck, so they added no time point of their own there and acted on the run only as one more such change. The case stays listed as not measured.

Operating point of the mid-scale deck with the bias sample
   Once the comparator sampled its bias, the mid-scale deck (with the counter at transistors) found no operating point: dynamic and true gmin stepping, source stepping and the transient fallback all failed, with every node at NaN. Copies of the deck converged with the counter left out, with the comparator's schematic in place of its extracted netlist, with rshunt = 1e10 and with the KLU solver in place of ngspice's default SPARSE here, and failed with gmin = 1e-10, with 200 gmin and source steps and with rst_n low from the start. With gmin = 1e-11, with larger iteration limits and with nodesets on vbp and the held biases, gmin and source stepping failed as well, and those runs were stopped during the transient fallback. The deck now sets KLU (``.option klu``), which leaves the circuit alone. KLU is not used in the noise bench, where it breaks .noise.

Timestep too small at vref in the column decks
   The new column decks stopped with "Timestep too small ... trouble with node vref" at a judged or neighbour's decision in seven of nine runs at tt with the comparator's schematic, and in one of ten with its extracted netlist (SPARSE solver, 1 ns step ceiling, 250 ns breakpoints). A copy of the 16-pixel deck that stopped at 9.52 us (the judged pixel's first decision at code 240, all neighbours dark) was cut to 10 us and stopped at the same instant every time, while the same deck with 1, 2, 4 or 8 pixels ran through. The run was halted with ``stop after 10280`` (9.519 us, before the failing step, on the same time points) and resumed with one option changed: it stopped again unchanged, with itl4 = 100, with vntol = 1e-5 and with gmin = 1e-11, and ran through with reltol = 5e-5, abstol = 1e-12, chgtol = 1e-13 or trapezoidal integration, each of which also changes the step control. Whole copies ran through with an ideal 1 kohm resistor or a biased rsil in the reference, self-heating off, no breakpoints, and four small changes of the judged light with the rsil or an ideal resistor. KLU ran the stopped deck through. The cause is not shown by these runs, since every change that let the run through also moved its time steps. The column decks now set KLU, and the runs with it are listed in the column's own document.
