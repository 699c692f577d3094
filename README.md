# needle-pixel

needle-pixel is the in-pixel 8-bit digitizer of a digital-pixel image sensor on IHP SG13G2. The photodiode is reset to the analog rail and integrates its photocurrent down toward a fixed 1.5 V reference, which does not move with either supply. A continuous-time comparator with a self-arming latch detects the crossing, cuts its own bias and stops an 8-bit counter that has counted a 32 MHz clock since the end of reset. The code is the number of counted clock edges, so it falls as light rises. A frame takes 10 us (100 kS/s), of which 8 us is the counting window of 256 edges (1 LSB = 31.25 ns).

```
 vdda 3.0 to 3.6 V                                                     vdd_logic 1.08 to 1.32 V
 rst_b (0 to vdda) --+-------------------------------+
                reset_switch       +------------- comparator ---------------+
 photodiode --- pd ----------------+ inp  preamp  out --> in  latch  out ---+--> level_shifter -- dec --> counter --> code[7:0]
 vref = 1.5 V (fixed) -------------+ inn          en_b <-- en_b   rst_b     |                             clk (32 MHz)
                                   | vbp                                    |                             rst_n
                                   +--+-------------------------------------+
 iref (50 nA) --> bias_mirror --------+ vbp   (reference branch, shared by a column)
```

## Results

The comparator, the reset switch and the bias mirror are simulated from their extracted layouts (Magic, capacitance only) in every bench but noise, which runs the preamp's schematic, and the level shifter, the pixel's top level, the photodiode and the counter from their netlists. signoff's own table calls every row of signoff/needle_pixel.toml "schematic", because that configuration also holds those undrawn parts. Every figure below but the startup row's comes from one `make signoff` run in the work tree on the design that this text describes (each comparator sampling the column's vbp, the anti-blooming device at 4 um by 0.45 um, the mid-scale light at code 128), which took 66 min on four cores beside other simulations (`signoff run -j 4` for signoff/needle_pixel.toml, `-j 2` for the cells' configurations). A clean-clone CI run of commit 87a4d46, which holds this design (`bash .ci/run` with an empty HOME, 2303 s on eight cores), printed the same figures. The startup bench then gained the power-on reset and a pixel at code 16, and a clean-clone CI run of commit c636d6f (`bash .ci/run` with an empty HOME, 2442 s on eight cores) printed the startup figure below and the same figures as before for every other row. doc/datasheet.rst gives every row at every corner. Where a row is judged at three corners, the worst corner is given. `signoff/pending` gives the reason for every row that is not met or not built.

| Row | Limit | Figure | Corner | Bench |
|---|---|---|---|---|
| conversion_typical (code error at mid-scale, code 128) | at most 2 LSB | 0.10 LSB | tt | midscale |
| transfer_accuracy (code error, 5 codes from 16 to 240) | at most 2 LSB | 0.94 LSB | ff_hot | transfer |
| transfer_monotonic (smallest code step) | at least 1 LSB | 55 LSB | ss_cold | transfer |
| analog_power (mid-scale) | at most 3 uW | 1.76 uW | tt | midscale |
| counter_power (mid-scale, the flow's routed netlist at transistors) | at most 1 uW | 1.72 uW, **not met** (three attempts) | tt | midscale |
| pixel_power (mid-scale) | at most 4 uW | 3.50 uW (target 3.6 uW) | tt | midscale |
| idle_current (decided, photodiode clamped) | at most 20 nA | 0.84 nA | ff_hot | idle |
| decision_delay (10 mV step) | at most 150 ns | 65.7 ns | ff_hot | decision |
| decision_delay_stretch (stretch row) | at most 80 ns | 65.7 ns | ff_hot | decision |
| crossing_peak_current | at most 5 uA | 2.76 uA | ss_cold | crossing |
| offset_sigma (30 seeds) | at most 6 mV | 2.63 mV | tt | offset |
| noise_stretch (stretch row, estimate from .noise) | at most 300 uV | 268 uV | tt | noise |
| startup (first conversion after power-up under the datasheet's power-on reset, mid-scale and code-16 light, vbp loaded by a column of 16) | at most 2 LSB | 1.26 LSB (code-16 pixel) | ss_cold | startup |
| decision_after_crossing (own row) | at least 0 ns | 94.4 ns | ss_cold | crossing |
| hv_device_voltage (own row, kit rating, strong light) | at most 3.3 V | 2.92 V (3.12 V with vdd_logic 1.08 V, 3.16 V also at 0 C) | ff_hot | idle |
| hv_device_voltage_slow_high (own row, ss_cold at vdda 3.6 V) | at most 3.3 V | 3.27 V | ss_cold | idle |
| whole_frame_device_voltage (own row, every hv MOS, whole frame) | at most 3.63 V | 3.647 V, **not met** (3.646 V with vdd_logic 1.08 V) | ff_hot | idle |
| idle_current_split and idle_current_slow_high (own rows) | at most 20 nA | 0.84 nA and 0.70 nA | ff_hot, ss_cold | idle |
| offset_systematic (own stretch row, no mismatch) | within 6 mV | -6.12 mV, not met (stretch) | ff_hot | offset |
| column_decision_shift (own row, mid-scale, 15 neighbours 6 LSB before, after a dark and a lit frame) | at most 0.5 LSB | 0.028 LSB | tt | column |
| column_decision_shift_240 (own row, the same at code 240) | at most 0.5 LSB | 0.033 LSB | tt | column_240 |
| comparator_delay (signoff/comparator.toml, comparator alone) | at most 70 ns | 65.8 ns | ff_hot | comparator_step |
| reset_settle (signoff/reset_switch.toml) | at most 500 ns | 9.8 ns | ss_cold | reset_settle |
| tail_copy (signoff/bias_mirror.toml) | within 10 % | 8.9 % | ff_hot | mirror_copy |
| model_agreement (model codes against the transistor channel) | at most 1 LSB | 1 LSB (0 at tt and ss_cold) | ff_hot | model |
| logic_failures, logic_checks, logic_reset | 0, at least 256, 0 | 0, 291, 0 | tt | logic |
| coincidence_lost_counts (own row, dec across a clock edge) | at most 1 | 0 | every corner | coincidence |
| flow_setup_slack and flow_hold_slack (slow and fast Liberty, 5 % derate) | at least 0 ns | 7.58 ns and 0.13 ns | worst of both | flow |
| flow_violations and flow_derate | 0, at least 5 % | 0, 5 % | | flow |

The drawn cells' configurations ended SIGNOFF PASS in that run, with DRC clean and LVS matched, and all five planted faults were caught. The comparator's own step bench (signoff/comparator.toml) printed a trip gap (clamped armed level above the level where n1 has risen 0.3 V) of 0.21 to 0.22 V at the three corners. It is printed there and not by the decision bench, because the decision bench also runs under the planted tail fault, whose layout leaves the comparator's inner nets without names to probe.

## Blocks

| Block | File | Ports |
|---|---|---|
| reset_switch | spice/reset_switch.spice | pd rst_b vdda vdd_logic vssa |
| preamp | spice/preamp.spice | inp inn out balance en_b vbp vdda vssa |
| latch | spice/latch.spice | in balance rst_b out en_b vbp vdda vssa |
| comparator | spice/comparator.spice | inp inn out en_b vbp rst_b vdda vssa |
| bias_mirror | spice/bias_mirror.spice | iref vbp vdda vssa |
| level_shifter | spice/level_shifter.spice | in out vdd_logic vssa |
| pixel | spice/pixel.spice | pd rst_b vref vbp dec vdda vdd_logic vssa |
| counter | rtl/counter.sv | clk rst_n dec code[7:0] |

The preamp is a PMOS pair (M1 on the photodiode, M2 on vref) with an NMOS mirror load and a 600 nA tail (M6, twelve units of the bias mirror's PMOS diode), switched off by M5 once en_b rises. While pd is above vref, M30 clamps the preamp's output one source-gate voltage above the mirror's balance node, so the armed level follows the process and never vdda. At balance M30 has no gate drive and leaves the offset alone.

The latch is the design's technique. Its trip comes from a replica of the armed level: M31, a unit of M30 at the same current density with its gate on the same balance node, and M7a, eight units of the first inverter's input device M7, stacked on it and fed with 100 nA from two units of the bias diode. Armed, M7 carries an eighth of the replica current, and the first inverter switches where M7's current reaches that of M11 (200 nA, mirrored from the balance node), a fixed current ratio below the armed level. The stage therefore slews only the 0.21 to 0.25 V between the clamp and the trip. M7 draws its trip current from the feed node, which cfeed (200 fF) holds through the decision. As soon as n1 rises, the sense transistor M12 pulls the latch input down through M24, which is open only while the latch is being re-armed, so the positive feedback acts during the decision. The second inverter (M9, M10) drives out, with M10 long so that out falls over a few ns instead of one (a faster edge moved charge through the wells on vdda), the keeper M25 restores n1 to vdda once out falls, and the en_b driver cuts the preamp tail. Once decided, M26, M21 and M23 cut the replica stack and M7's source, so the feed node keeps its charge for the next frame and nothing on vdda conducts. M16 limits every pull-up that switches at the decision, and M11 the first inverter's shoot-through. While rst_b is low, M13 and its limiter M13b pull out high from any state, and M18 and M24 open the paths of M10 and M12. The latch sees rst_b through two slow inverters (small switches behind long limiters, and crearm on their output rearm_b, about 10 ns edges at ff_hot), so the row driver's fast edges do not kick out and n1 beyond the rails.

The bias mirror sets vbp from a 50 nA reference and serves a column. Each comparator takes its bias from vbp only while rst_b is low and its latch is armed: M50 (on rst_b) and M51 (on en_b) sample vbp onto the gates of M6 and M20, which hold it through the integration. A pixel that decides or re-arms therefore moves no other pixel's bias, and a decided pixel's held gates, which carry its own tail's kick, meet vbp again only as its re-arm takes that kick back. Where a row's rst_b rises with the rail at power-up instead of holding the power-on reset, its held gates float up with the rail and meet vbp at the first reset (the startup bench's twelve column loads do this), so a copy of the diode (M4) watches the diode current, and M8 pulls vbp down while that copy carries less than M5's 25 nA. The reset switch carries an anti-blooming NMOS whose gate and drain are on vdd_logic, which holds pd about one threshold below that rail under strong light, so the switch never sees vdda plus a diode drop and the analog rail carries none of the clamped photocurrent. That device is short and wide (4 um by 0.45 um), because the body effect raises its threshold when slow and cold, and a longer one left pd at 0.26 V and the switch at 3.34 V with vdda at 3.6 V.

The counter is an 8-bit ripple counter of kit flip-flops. The clock reaches it through an AND gate enabled by rst_n and not dec, and a full count holds stage 0 through its D input, so a dark pixel reads 255 and never wraps.

## Model, testbench and flow

model/needle_pixel.sv is a real-number model of one channel that instances the counter's RTL. The model bench (benches/model.py) measures the comparator's delay at seven input slopes from 0.1 to 8 V/us, its offset, the pixel's capacitance and reset level and the supply currents from block runs on the extracted cells at each corner, runs the model in Icarus at the transfer bench's five photocurrents, runs a five-pixel transistor transfer at the same corner and prints the worst code difference. model/needle_pixel_params.svh holds the typical parameters, written by `make model-params`, for the logic testbench (tests/logic/logic_tb.sv), which checks every code from 0 to 255, dark frames, decisions on clock edges and reset in mid-count, and for the reset test (tests/logic/reset_tb.sv) on the RTL and the gate netlist. The coincidence bench sweeps dec across a clock edge on the counter at transistors. flow/ takes the counter through the kit's stock OpenROAD flow, and its routed netlist is the one that every bench simulates.

## Layout

The comparator, the reset switch and the bias mirror are drawn by short KLayout scripts (layout/CELL.py) that place the kit's SG13_dev PCells and wire them. `make layout` writes build/layout/CELL.gds. The level shifter and the pixel's top level are not drawn, and the pixel's two wires between blocks keep their estimated loads.

| Cell | Size | Matching | Picture |
|---|---|---|---|
| comparator | 38.7 um by 17.8 um | input pair as one ten-gate diffusion, dummy A A B B B B A A dummy; mirror load ABBA in 0.5 um fingers with end dummies on vssa; M30 beside M31, M7 beside the two rows of M7a; the first latch stage beside the pair's output; the bias sample M51 and M50 on one diffusion at the end of the bias rows; cfeed and crearm over the devices | doc/layout_comparator.png |
| reset_switch | 7.6 um by 5.2 um | one row, pd a short Metal1 strap away from rst_b | doc/layout_reset_switch.png |
| bias_mirror | 15.4 um by 8.9 um | M1/M2 and M3/M4 each mirrored about a shared source with dummies at the ends | doc/layout_bias_mirror.png |

Each drawn cell has a configuration of its own (signoff/comparator.toml, signoff/reset_switch.toml, signoff/bias_mirror.toml) with the channel's three corners and one row on that block alone, and signoff/needle_pixel.toml simulates all three from their extracted netlists (Magic, capacitance only). `make rules` runs the project's own measurement of the kit's LU.b and wide-metal spacing rules (tools/rule_checks.py) on the three layouts, and `make layout-plots` redraws the pictures.

## Use

The project needs the `signoff` command installed on this machine, ngspice 45, Icarus Verilog, Yosys (with read_slang built in), OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, KLayout, Magic, Netgen and the IHP SG13G2 kit under `$PDK_ROOT`. The datasheet's plots need matplotlib, which `make datasheet` installs. `signoff` is the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

On a fresh machine these two commands do all the set-up:

```
make midscale    # builds the counter netlist and the layouts, and runs a mid-scale conversion at the typical corner
make test        # builds and runs the project's own tests
```

After power-up the pixels need the power-on reset that doc/datasheet.rst gives under Frame timing, with rst_b and rst_n held low for more than a frame before the first conversion. A first frame released after only its 1 us reset converts bright light high and fails the start-up row, because each latch's feed capacitor charges only while the latch is armed.

`make signoff` runs the whole sign-off of every configuration in signoff/, as CI does with `bash .ci/run`, and `make datasheet` then rewrites the datasheet's table and plots (doc/datasheet.rst) from its run folders. `make crossings` runs the decision, idle, crossing and mid-scale benches at the crossings of the specification's ranges, outside CI, and doc/crossings.rst records the figures. `make column` runs the column's full set of cases (16 pixels on one mirror, the judged pixel at mid-scale and at code 240) at every corner, outside CI, and doc/column.rst records the figures. The column decks are typed out by scripts/column_deck.py (`make column-decks`).

## Open items

`signoff/pending` lists every row not met yet and every part of the specification not built yet, each with its reason. doc/design_review.rst keeps the review of the plan and doc/failures.rst the design failures met so far.
