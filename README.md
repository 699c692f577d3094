# needle-pixel

needle-pixel is the in-pixel 8-bit digitizer of a digital-pixel image sensor on IHP SG13G2. The photodiode is reset to the analog rail and integrates its photocurrent down toward a reference 1.8 V below that rail. A continuous-time comparator with a self-arming latch detects the crossing, cuts its own bias and stops an 8-bit counter that has counted a 32 MHz clock since the end of reset. The code is the number of counted clock edges, so it falls as light rises. A frame takes 10 us (100 kS/s), of which 8 us is the counting window of 256 edges (1 LSB = 31.25 ns).

```
 vdda 3.0 to 3.6 V                                                     vdd_logic 1.08 to 1.32 V
 rst_b (0 to vdda) --+-------------------------------+
                reset_switch       +------------- comparator ---------------+
 photodiode --- pd ----------------+ inp  preamp  out --> in  latch  out ---+--> level_shifter -- dec --> counter --> code[7:0]
 vref = vdda - 1.8 V --------------+ inn          en_b <-- en_b   rst_b     |                             clk (32 MHz)
                                   | vbp                                    |                             rst_n
                                   +--+-------------------------------------+
 iref (50 nA) --> bias_mirror --------+ vbp   (reference branch, shared by a column)
```

## Results

RESULTS_TABLE

## Blocks

| Block | File | Ports |
|---|---|---|
| reset_switch | spice/reset_switch.spice | pd rst_b vdda vdd_logic vssa |
| preamp | spice/preamp.spice | inp inn out en_b vbp vdda vssa |
| latch | spice/latch.spice | in rst_b out en_b vdda vssa |
| comparator | spice/comparator.spice | inp inn out en_b vbp rst_b vdda vssa |
| bias_mirror | spice/bias_mirror.spice | iref vbp vdda vssa |
| level_shifter | spice/level_shifter.spice | in out vdd_logic vssa |
| pixel | spice/pixel.spice | pd rst_b vref vbp dec vdda vdd_logic vssa |
| counter | rtl/counter.sv | clk rst_n dec code[7:0] |

The preamp is a PMOS pair (M1 on the photodiode, M2 on vref) with an NMOS mirror load and a 600 nA tail (M6, twelve units of the bias mirror's PMOS diode), switched off by M5 once en_b rises. The latch is the design's technique. Its first inverter (M7, M8) switches below the preamp's armed level because M7a drops its source by one gate-source voltage, and M11 limits its shoot-through current. The second inverter (M9, M10) drives out. The sense transistor M12 connects out back to the latch input as soon as the first inverter's output rises, which closes the positive feedback only while the decision is under way and leaves every node of the decided latch at a rail. The en_b driver then cuts the preamp tail. The reset switch also carries an anti-blooming NMOS whose gate is on vdd_logic, which holds pd about one threshold below that rail under strong light, so the switch never sees vdda plus a diode drop.

The counter is an 8-bit ripple counter of kit flip-flops. The clock reaches it through an AND gate enabled by rst_n and not dec, and a full count holds stage 0 through its D input, so a dark pixel reads 255 and never wraps.

## Use

The project needs the `signoff` command installed on this machine, ngspice 45, Icarus Verilog, Yosys (with read_slang built in) and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff` is the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

On a fresh machine these two commands do all the set-up:

```
make midscale    # builds the counter netlist and runs a mid-scale conversion at the typical corner
make test        # builds and runs the project's own tests
```

`make signoff` runs the whole sign-off, as CI does with `bash .ci/run`.

## Open items

`signoff/pending` lists every row not met yet and every part of the specification not built yet, each with its reason. doc/design_review.rst keeps the review of the plan and doc/failures.rst the design failures met so far.
