Column
======

A column of pixels shares one bias mirror, and so one vbp, and the whole array shares vref. Each pixel's tail M6 and trip replica M20 put about 190 fF of gate on the bias, and their drains swing by about 1 V whenever en_b switches. With those gates on vbp, a neighbour's decision or re-arm moved the bias of every pixel that was still armed, and the column's kicks acted as an input shift whose time grows as 1/slope.

Each comparator therefore samples vbp through M50 (on rst_b) and M51 (on en_b), both 0.3 um by 0.45 um, while rst_b is low and its latch is armed, and holds it on its own tail and replica gates through the integration. A pixel that decides keeps its tail's kick on its held gates, and M51 lets them meet vbp again only as its re-arm at the next reset takes that kick back, so a lit column does not pull vbp at each reset. Nothing is added per pixel but the two switches, and no decoupling capacitor, buffer or extra supply current. The held gates meet vbp only during the reset, and where rst_b rises with the rail at power-up they have floated up with it, so the mirror's pull-down (M8) must bring the whole column down within the first reset. M8 is sized for a column of 16, which the startup bench loads with twelve more held tails beside its pixels. A longer column needs M8 scaled with it.

Cases
-----

scripts/column_deck.py types out the column decks from a list of frames (``make column-decks``). Sixteen pixels sit on one mirror with one rst_b. Pixel 1 is judged at mid-scale (code 128) in one set of decks and at code 240 in the other, with its light fixed, and the fifteen neighbours change their light during each reset. A frame's neighbours are dark, spread evenly over the 2 us before the judged crossing, or cross together 6, 2, 1 or 0 LSB before it (0 is the whole column in one light). Frame 0 is a lead-in from the operating point and frame 1 the dark reference. Every later frame follows the one before it with no gap, so a lit frame after a lit frame is the bright-after-bright case and a dark frame after a lit one is the frame after a bright frame. benches/column.py reads each frame's judged decision, checks that every dark neighbour stayed armed and that every lit neighbour decided inside its frame, and before the judged pixel unless it shares its light. It prints each case's shift from the reference in ns and LSB, its code shift, vbp and vref against the reference at t0 and at the judged decision, and the largest gate voltage of the power-up pull-down.

CI runs two decks at every corner (rows column_decision_shift and column_decision_shift_240): the lead-in, the reference, and the neighbours crossing together 6 LSB before the judged pixel after a dark frame and again after that lit frame. ``make column`` runs the full set, four decks at each corner outside CI (scripts/column.sh, column/needle_pixel_column.toml):

.. list-table::
   :header-rows: 1

   * - Deck
     - Frames after the lead-in and the reference
   * - column_full_a, column_full_a_240
     - spread, dark, 6, 6, dark, 2, 2
   * - column_full_b, column_full_b_240
     - 1, 1, dark, 0, 0, dark

Results
-------

Every figure below comes from the comparator, the reset switch and the bias mirror extracted from their layouts, with the design that this text describes (M50 and M51). A shift is the judged decision's move against the dark reference of the same deck, negative when earlier, and 1 LSB is 31.25 ns. vbp is given against the reference at t0 and at the judged decision; during the integration no armed pixel listens to it.

The CI rows, from the ``make signoff`` run in the work tree that the README's table names:

.. list-table::
   :header-rows: 1

   * - Corner
     - Mid-scale, after a dark frame
     - Mid-scale, after a lit frame
     - Code 240, after a dark frame
     - Code 240, after a lit frame
     - vbp at t0
   * - tt
     - -0.88 ns (-0.028 LSB)
     - -0.88 ns (-0.028 LSB)
     - -0.88 ns (-0.028 LSB)
     - -1.02 ns (-0.033 LSB)
     - -2.1 to -2.3 mV
   * - ss_cold
     - -0.50 ns (-0.016 LSB)
     - -0.64 ns (-0.020 LSB)
     - -0.54 ns (-0.017 LSB)
     - -0.92 ns (-0.029 LSB)
     - -1.8 to -2.3 mV
   * - ff_hot
     - -0.63 ns (-0.020 LSB)
     - -0.61 ns (-0.020 LSB)
     - -0.63 ns (-0.020 LSB)
     - -0.60 ns (-0.019 LSB)
     - -2.3 mV

No code moved. The power-up pull-down's gate stayed below 2.1 mV in every frame.

The full set, from one ``make column`` run at tt (``CORNERS=tt scripts/column.sh``):

.. list-table::
   :header-rows: 1

   * - Frame
     - Mid-scale
     - Code 240
   * - spread over 2 us, after a dark frame
     - -1.02 ns (-0.033 LSB)
     - not measured (stopped, below)
   * - dark, after a lit frame
     - -0.99 ns, -1.03 ns, -1.67 ns, -1.75 ns (at most -0.056 LSB)
     - -1.46 ns, -2.13 ns (at most -0.068 LSB)
   * - 6 LSB before, after a dark frame
     - -1.70 ns (-0.054 LSB)
     - not measured
   * - 6 LSB before, after a lit frame
     - -1.42 ns (-0.045 LSB)
     - not measured
   * - 2 LSB before, after a dark frame
     - -1.82 ns (-0.058 LSB)
     - not measured
   * - 2 LSB before, after a lit frame
     - not measured (stopped, below)
     - not measured
   * - 1 LSB before, after a dark frame
     - +0.44 ns (+0.014 LSB)
     - +0.77 ns (+0.025 LSB)
   * - 1 LSB before, after a lit frame
     - +0.50 ns (+0.016 LSB)
     - +0.77 ns (+0.025 LSB)
   * - whole column in one light, after a dark frame
     - -1.64 ns (-0.052 LSB)
     - -2.14 ns (-0.068 LSB)
   * - whole column in one light, after a lit frame
     - -1.49 ns (-0.048 LSB)
     - -2.12 ns (-0.068 LSB)

The worst case measured is 2.14 ns (0.068 LSB), under the 0.1 LSB target, and no code moved. The held bias settles 2 to 5 mV below the dark reference after lit frames and stays there. With the whole column in one light, vbp itself fell 67 mV at the decision, through the sample switches' capacitance, while every pixel held its own bias.

Two decks of the full set stopped with "Timestep too small ... trouble with node vref" at a decision: column_full_a at 85.92 us (the judged decision in its last frame, 2 LSB after a lit frame) and column_full_a_240 at 29.23 us (a neighbour's decision in the spread frame). The frames of column_full_a before the stop are given above, read from its partial figures with its frame count cut to eight. The full set has not been run at ss_cold and ff_hot. Both gaps stand in signoff/pending, and the failure log gives what is known of the stop.
