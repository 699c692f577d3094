needle-pixel datasheet
======================

needle-pixel is the in-pixel 8-bit digitizer of a digital-pixel image sensor on IHP SG13G2. The photodiode is reset to the analog rail and integrates its photocurrent down toward a fixed 1.5 V reference. A continuous-time comparator with a self-arming latch detects the crossing, cuts its own bias and stops an 8-bit ripple counter that has counted a 32 MHz clock since the end of reset. The code is the number of counted clock edges, so it falls as light rises. A frame takes 10 us (100 kS/s).

::

   vdda 3.0 to 3.6 V                                                  vdd_logic 1.08 to 1.32 V
   rst_b --+------------------------+
      reset_switch     +------- comparator -------+
   pd -----------------+ inp  preamp --> latch  out +--> level_shifter -- dec --> counter --> code[7:0]
   vref 1.5 V ---------+ inn        en_b    rst_b   |                            clk, rst_n
                       | vbp                        |
                       +--+-------------------------+
   iref 50 nA --> bias_mirror -- vbp (one per column)

Ports
-----

The pixel is the subcircuit ``pixel`` (spice/pixel.spice) beside one ``counter`` (rtl/counter.sv). The bias mirror serves a column.

.. list-table::
   :header-rows: 1

   * - Port
     - Block
     - Direction
     - Level
     - Function
   * - pd
     - pixel
     - analog
     - vref to vdda
     - photodiode node, reset to vdda
   * - rst_b
     - pixel
     - input
     - 0 to vdda
     - reset, active low; re-arms the latch
   * - vref
     - pixel
     - input
     - 1.5 V
     - fixed reference, shared by the array
   * - vbp
     - pixel, bias_mirror
     - analog
     - about vdda - 0.9 V
     - column bias, sampled by each comparator during reset
   * - dec
     - pixel, counter
     - output, input
     - 0 to vdd_logic
     - decision, rises when pd crosses vref
   * - clk
     - counter
     - input
     - 0 to vdd_logic
     - 32 MHz count clock
   * - rst_n
     - counter
     - input
     - 0 to vdd_logic
     - clears the code, active low
   * - code[7:0]
     - counter
     - output
     - 0 to vdd_logic
     - conversion result, valid from the decision to the next reset
   * - iref
     - bias_mirror
     - input
     - 50 nA
     - reference current of a column
   * - vdda, vdd_logic, vssa
     - all
     - supply
     -
     - analog rail, logic rail, ground

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Minimum
     - Typical
     - Maximum
   * - vdda
     - 3.0 V
     - 3.3 V
     - 3.6 V
   * - vdd_logic
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - temperature
     - 0 C
     - 27 C
     - 70 C
   * - vref
     -
     - 1.5 V
     -
   * - iref
     -
     - 50 nA
     -
   * - clock
     -
     - 32 MHz
     -

The three corners of every bench are tt (3.3 V, 27 C, logic 1.2 V), ss_cold (3.0 V, 0 C, logic 1.08 V, slow passives) and ff_hot (3.6 V, 70 C, logic 1.32 V, fast passives). doc/crossings.rst records the crossings of the ranges that run outside CI.

Frame timing
------------

.. list-table::
   :header-rows: 1

   * - Time
     - Event
   * - 0 to 1 us
     - code of the last frame valid; comparator decided, its bias cut
   * - 1 us
     - rst_b and rst_n fall: pd reset to vdda, latch re-armed, counter cleared, the column's vbp sampled onto each comparator's tail
   * - 2 us (t0)
     - rst_b rises just after a clock fall, rst_n a quarter period later: integration and counting start, each comparator holds its sampled bias
   * - t0 + (k + 1/2) x 31.25 ns, k = 0 to 255
     - rising clock edges that may be counted
   * - decision
     - dec rises, the counter's clock is gated off, the preamp's tail is cut
   * - 10 us
     - end of frame

The code is (t_int + t_d) / 31.25 ns, with t_int = C (V_rst - vref) / I_ph and t_d the comparator's delay (about 55 to 61 ns after a 10 mV step). A dark pixel reads 255 and never wraps. Because a decision needs t_d after t0, light alone reaches no code below 1 at tt (the logic testbench prints this floor from the model's fastest delay). A decision on a clock edge costs at most one count, and the coincidence run found none lost.

After power-up, rst_b and rst_n must be held low until at least 11 us after both rails are in range, and released at a t0 as in every frame, so the first frame that converts follows one whole frame in reset and then its own 1 us reset. Each latch's feed capacitor (cfeed, 200 fF) starts at 0 V and charges only while its latch is armed, and the hold gives it that time. A first frame released after only its 1 us reset converts bright light high and fails the start-up row. In the startup bench such a pixel read code 23 against a computed 15.26 at ss_cold (7.74 LSB, figure code_error_short_reset_lsb, `signoff sim` of the startup bench on the extracted core). The startup bench ramps both rails from 0 V in 1 us, holds its judged pixels in reset until the t0 at 12 us, and judges their first conversion at mid-scale and at code 16.

Results
-------

Every row of the specification and every row of the project's own is listed below, with its figure at each corner. The view is the netlist that the row was judged on. "extracted core" means that the comparator, the reset switch and the bias mirror come from their extracted layouts (Magic, capacitance only), while the level shifter, the pixel's top level, the bench photodiode and the counter come from their netlists. The figures come from a clean-clone CI run (`bash .ci/run`) of commit c636d6f, which holds the design that this text describes (each comparator sampling the column's vbp, the anti-blooming device at 4 um by 0.45 um, the mid-scale light at code 128, the startup bench under its power-on reset), and the scripts of `make datasheet` wrote the table and the plots from that run's folders. Every row but startup has the same figures as the earlier `make signoff` run in the work tree. A row marked "not met" stands in signoff/pending with its reason.

.. include:: datasheet_rows.rst

Curves
------

The plots are drawn by scripts/datasheet_plots.py from the run folders of the same run.

.. image:: plot_transfer.png

The transfer bench's five codes at each corner (points) against the code computed from the photocurrent, the capacitance and reset level measured in the same deck, and the step delay (lines).

.. image:: plot_delay_slope.png

The comparator's decision delay after its input crosses vref plus its offset, against the input slope, from the model bench's block runs on the extracted comparator at each corner. These are the model's delay tables. The offset is extrapolated from the 0.1 V/us and 0.5 V/us ramps on the assumption that the delay is the same at both, so those two points are equal by construction. The delay moves by 5 to 10 ns from one slope to the next without a trend, and the model bench found that a stiff ramp's delay also moves by 5 to 7 ns with its starting level and the frames before it.

.. image:: plot_supply_current.png

The analog supply current (pixel and reference branch) and the counter's current over the second frame of the mid-scale bench at tt. The analog rail carries the photodiode's recharge at the reset (1 us), then the armed comparator (0.64 uA before the crossing) until the decision at about 6.0 us, then the reference branch and the decided comparator. The counter's rail shows the clock gate's input switching through the whole frame, and the flip-flops' switching while the counter counts from 2 us to the decision.

Column
------

The bias mirror serves a column and the reference serves the array. Each comparator samples vbp through M50 and M51 while rst_b is low and its latch is armed, and holds the sample on its own tail and replica gates (about 190 fF) through the integration. Neighbours that decide or re-arm therefore leave an armed pixel's bias alone, and a decided pixel reconnects only as its re-arm takes its own tail's kick back. No decoupling or buffer is added, and the sample costs one pair of minimum switches per pixel. The mirror's power-up pull-down brings a column of 16 held biases down within the first reset, and a longer column needs it scaled.

The column rows judge a pixel at mid-scale and at code 240 in a column of 16 on one mirror, with its 15 neighbours crossing together 6 LSB before it after a dark frame and again after that lit frame, at every corner. The worst shift there was 1.02 ns (0.033 LSB, code 240 after a lit frame at tt) against the 0.5 LSB row, and no code moved. doc/column.rst gives the full set of cases that ``make column`` runs outside CI.

Layout
------

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Picture
   * - comparator
     - 38.7 um by 17.8 um
     - layout_comparator.png
   * - reset_switch
     - 7.6 um by 5.2 um
     - layout_reset_switch.png
   * - bias_mirror
     - 15.4 um by 8.9 um
     - layout_bias_mirror.png

.. image:: layout_comparator.png
.. image:: layout_reset_switch.png
.. image:: layout_bias_mirror.png

The input pair is one ten-gate diffusion in common centroid (dummy A A B B B B A A dummy) and the mirror load is interdigitated with end dummies. The level shifter and the pixel's top level are not drawn.

Model
-----

model/needle_pixel.sv is a real-number model of one channel: pd falls from V_rst at I_ph / C after the reset, the comparator decides t_d(slope) after pd crosses vref plus the offset, and the supply current is the armed, decided and reference currents of the block runs. The counter is the RTL itself. The model bench takes every parameter from block runs at the same corner and compares the model's codes with a transistor transfer run (model_agreement). model/needle_pixel_params.svh holds the typical parameters for the logic testbench.

Limitations
-----------

The counter's power at mid-scale is above its 1 uW row, because a count toggles kit flip-flops that cost more than the row allows at 32 MHz. The rows on device voltage over the whole frame at ff_hot are not met. The bias mirror's power-up sense draws 25 nA through every frame. At ff_hot an input slope of 12 V/us or more (codes below about 6) fires the latch at the reset's release, so those codes read 1 or 2; no row judges them. signoff/pending and doc/failures.rst give the figures, the attempts and the reasons.
