Design review
=============

The plan was reviewed before design work by reading it against the specification, working concrete cases through it and recomputing its budgets. No simulation was run in the review. The table keeps each fault that was shown, the fix taken and the bench, test or run that now exercises it. A later reading of the plan added cases R1 to R3, each checked here by the shortest simulation named in its row. Rows 16 to 31 come from a review of the first-cut channel, whose benches were run with changed conditions, and from a reading of the revised plan by hand estimates. Rows 32 to 34 and 41 to 44 come from a review of the drawn channel in a column of 16 on one mirror and of its power budget.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - A plain AND clock gate enabled by a full flag fails the gated-clock hold check by about 15 ns at both Liberty corners, and an asynchronous dec can cut a runt clock pulse.
     - blocking
     - The gate is enabled by rst_n and not dec. Saturation holds stage 0 through its D input instead of gating the clock.
     - The counter's Icarus test (saturation at 255, stop on dec, clear on rst_n) on RTL and gate netlist. The flow's hold slack (flow_hold_slack, 0.13 ns at the fast corner), the coincidence run (no count lost at any corner) and the dark frames of the logic testbench (read 255, never wrap).
   * - 2
     - The armed preamp output sits 1.3 to 1.9 V below vdda while the first inverter's trip follows vdda, so at ff_hot the latch fires early or draws current while armed, and at ss_cold the gap is 0.8 V.
     - blocking
     - Superseded by row 16. vref is a fixed 1.5 V, the preamp's armed level is clamped one vsg above its balance node, and the latch's trip comes from a replica of that level. The gap is 0.30 to 0.34 V.
     - trip_gap_v printed by the comparator's step bench (signoff/comparator.toml) and armed_ua by the decision bench, at every corner, and both by midscale at tt.
   * - 3
     - The expected code used the 10 mV step delay for every slope, while a fast ramp skips most of it (code 16 at ss_cold reads 1.7 to 3.6 LSB low).
     - serious
     - A ramp replica in the transfer deck gives each conversion's own delay. After case R1 the judged figure uses the step delay and the replica error is printed beside it.
     - transfer (code_error_lsb against the step delay, code_error_ramp_lsb against the ramp replicas).
   * - 4
     - A 4 um / 2 um pair at 250 nA is in moderate inversion, so 10 mV gives about 40 nA and the decision takes about 170 ns at ss_cold.
     - serious
     - Pair of four 2 um / 1 um fingers a side at a 600 nA tail, gap at most 0.4 V.
     - decision at every corner, offset, noise.
   * - 5
     - Counter power is below the floor of the kit's flip-flops (255 toggles at 46 to 65 fJ is 1.2 to 1.7 uW at mid-scale).
     - blocking
     - Treated as out of reach by analysis, to be decided by three recorded attempts. No buffers on the code outputs, rst_n in the clock enable.
     - counter_uw and pixel_uw in midscale at tt.
   * - 6
     - A rising crossing cannot be measured, because the comparator decides only on a falling input and then holds.
     - serious
     - Only falling crossings are used, each re-armed by rst_b, at two slopes. Every comparator bench starts with an rst_b pulse.
     - offset (30 seeds), decision.
   * - 7
     - No planted fault showed a model figure moving.
     - serious
     - A second fault entry for the single-finger tail whose own test checks the model's tt delay.
     - The fault entry tail_one_finger_model_delay runs tests/model_delay.py, which failed under the patch (the comparator decided before its input crossed vref) and passes without it.
   * - 8
     - The idle bench could not decide with the light off, and skipped the clamped photodiode where the reset switch sees vdda plus the clamp voltage.
     - serious
     - Strong light stays on, the current is averaged with pd clamped, and the largest hv device voltage is printed. An anti-blooming nmos from vdd_logic holds pd up, short and wide so that it still holds pd at 0.33 V when slow and cold.
     - idle (current_na, max_device_v), with the own rows hv_device_voltage at every corner, hv_device_voltage_split, hv_device_voltage_cold_split and hv_device_voltage_slow_high.
   * - 9
     - Codes 0 and 1 cannot occur, since a decision needs t_d after t0, so a testbench around the model cannot reach every code.
     - serious
     - Directed frames that drive dec for the low codes. The datasheet states the bright-end floor.
     - logic (directed frames for codes 0 and 1; every code from 0 to 255 reached, bright-end floor printed as code 1 at tt) and the datasheet's frame timing section.
   * - 10
     - With the comparator drawn as two cells, the wire between preamp and latch is in no extraction and no LVS.
     - serious
     - The comparator is the drawn leaf cell.
     - comparator is the listed cell in the configuration. Its layout is not drawn yet (pending).
   * - 11
     - With rst_b at logic level the hv PMOS devices stay on.
     - serious
     - rst_b swings 0 to vdda through a series kit resistor.
     - Every pixel and comparator bench.
   * - 12
     - At 0.1 V/us the photodiode cannot cross within one frame, and the reset's recharge spike would set the peak.
     - minor
     - One reset, one 20 us integration, and the peak taken from pd = vref + 50 mV to 1 us after dec.
     - crossing.
   * - 13
     - Only the first latch inverter was current-limited, so M9, M10 and the en_b driver conduct 20 to 35 uA for 1 to 2 ns at ff_hot.
     - serious
     - Every device that switches at the decision is limited to about 1 uA at mid-rail at ff_hot.
     - crossing at every corner.
   * - 14
     - Five-pixel runs with transistor counters at three corners put CI near 100 CPU minutes.
     - minor
     - The counter runs at transistors only in midscale and startup, and as its gate netlist in Icarus through d_cosim in transfer.
     - CI's own time, printed at the end of its log.
   * - 15
     - A configuration of kind analog cannot include the models limits file.
     - minor
     - Each drawn cell's configuration copies the three locked corners exactly.
     - Not covered yet: no cell is drawn (pending).
   * - R1
     - transfer_accuracy with t_d from a replica repeats the comparator's own trip-gap error, so an early decision by 40 mV at code 240 (5.3 LSB) reads about 0.5 LSB.
     - serious
     - The judged code error of midscale, transfer and startup uses the corner's 10 mV step delay, taken from a step replica in the same deck. The ramp-replica error is printed as a diagnostic.
     - midscale, transfer, startup (code_error_lsb), transfer (code_error_ramp_lsb).
   * - R2
     - The latch works only with a reference that tracks vdda. With a fixed 1.5 V reference at 3.6 V the gap becomes about -0.05 V and code 240 reads about 5.7 LSB low.
     - serious
     - Fixed as in row 16. Every bench now uses the fixed 1.5 V reference, and the armed current is 0.74 to 0.76 uA at the three corners.
     - decision and transfer at every corner; decision_after_crossing.
   * - R3
     - Under ordinary light pd reaches the clamp at -0.5 V about 2 us before the next reset, so the reset PMOS holds 4.1 V from gate and source to drain at 3.6 V, beyond the 3.3 V rating.
     - serious
     - Fixed. The reset switch now carries an anti-blooming hv NMOS (drain on vdda, source on pd, gate on vdd_logic), so pd stops near 0.37 V (tt) to 0.53 V (ff_hot) instead of at the substrate clamp. The idle bench subtracts the photocurrent that this device returns through vdda, and the project's own row hv_device_voltage holds the largest voltage across the switch, the anti-blooming device, the input pair and the level shifter to the kit's 3.3 V rating at every corner. The idle run at ff_hot gave 3.07 V (schematic).
     - idle (current_na; max_device_v, judged by hv_device_voltage).
   * - 16
     - Every bench let vref follow vdda while the specification's reference is fixed, and the latch's trip followed vdda. With vref at 1.5 V, ff_hot decided 105 ns before the crossing and transfer read 3.92 LSB; the step at ss_cold took 93.8 ns.
     - blocking
     - Fixed. Every bench takes vref from one 1.5 V source behind a 1 kohm rsil and 200 fF of line capacitance (benches/reference.spice). The trip is taken from a replica of the preamp's clamped armed level (m30, m31, m7a).
     - decision and transfer at every corner; the own row decision_after_crossing (crossing bench).
   * - 17
     - transfer judges every code with the 10 mV step delay, and the fastest ramp decides much sooner.
     - serious
     - The step delay is 57.7 to 66.0 ns at the three corners (decision bench), because the stage slews only the 0.30 to 0.34 V from the clamp to the trip.
     - transfer_accuracy at every corner.
   * - 18
     - The sense transistor conducted only once out was below in, so the decision slewed open loop across the trip gap.
     - serious
     - Fixed. m12 pulls in down as soon as n1 rises, its source on vssa through m24, which the re-arm opens.
     - decision at every corner.
   * - 19
     - The node between the re-arm devices m13 and m17 floated, was pumped beyond the rails and kicked the stage at the decision.
     - serious
     - Fixed. m17 is gone. m13, behind the limiter m13b, pulls out high while the re-arm is on, so no node of the re-arm path floats.
     - whole_frame_device_voltage (idle bench), decision.
   * - 20
     - Reset could not re-arm a latch that woke decided-looking with rst_b held low.
     - serious
     - Fixed. The re-arm pulls out high from any state, which turns the keeper off, the tail on and n1 low.
     - startup, whose judged pixels are in reset through the ramp and the power-on reset (first frame within 1.26 LSB at every corner).
   * - 21
     - The startup bench took C from a calibration pixel that shared the first frame's error.
     - serious
     - Fixed. C and V_rst come from frame 5 of the same deck, and vbp is loaded as by 16 pixels. The first frame's error came from vbp left near vdda by the ramp; the bias mirror now pulls vbp down while its diode copy carries less than half its current.
     - startup at every corner.
   * - 22
     - The device-voltage row looked at four devices in a 2 us window.
     - serious
     - A figure over every hv MOS of the idle bench and the whole frame (benches/device_voltage.py, with tests) is judged by whole_frame_device_voltage at every corner and whole_frame_device_voltage_split at ff_hot with vdd_logic 1.08 V. The reset edges still lift n1 to 3.648 V at ff_hot after three attempts, so both rows are pending.
     - idle at every corner and at the split rails.
   * - 23
     - The anti-blooming nmos at 3 V or more from drain to source made substrate current in proportion to the photocurrent.
     - serious
     - Fixed. Its drain is on vdd_logic, so it holds less than 1.3 V from drain to source.
     - idle_current, and the own rows idle_current_split and idle_current_slow_high.
   * - 24
     - vbp is shared by a column and moved by every decision.
     - serious
     - A column bench of 16 pixels on one mirror judges the shift of one pixel's decision time.
     - column_decision_shift at every corner.
   * - 25
     - The current limiters bound steady current only.
     - minor
     - The rail peak is judged. The keeper added on n1 shares m16's limit. The peak that remained was displacement current from out's 1 ns edge through the wells on vdda, so m10 is now long and out falls over a few ns.
     - crossing_peak_current, with the comparator extracted.
   * - 26
     - The mean offset is unjudged and systematic.
     - minor
     - The offset bench also runs without mismatch at every corner, where it gives the systematic part, which the 30 seeds' mean estimates at tt. It reads -7.7, -6.8 and -9.1 mV at tt, ss_cold and ff_hot (schematic). A DC sweep of the preamp alone (tt, schematic) reaches the stage's trip level between 0 and +4 mV of input, so most of that figure is the delay's dependence on slope, which the two-slope extrapolation does not remove. It is printed by a stretch row with the sigma limit as its bound.
     - offset_systematic (stretch, every corner); offset_sigma (tt); decision_after_crossing bounds its sign on the slow ramp.
   * - 27
     - A trip taken straight from vref cannot meet both trip rules.
     - serious
     - Fixed as in 16. The gap is set by the eighth that m7 carries of m7a's current against m11's current.
     - decision and crossing at every corner.
   * - 28
     - A trip from a lower source leaves n1 short of vdda after the decision.
     - serious
     - Fixed. The keeper m25, driven by out, restores n1 to the limit node at vdda. The feed stack and m7's source are cut once decided.
     - idle_current (1.2 nA at ff_hot).
   * - 29
     - The crossing bench's 20 us integration ended before pd reached a fixed vref.
     - serious
     - Fixed. The integration runs to 30 us, and the photocurrent follows the capacitance near the crossing (slope 0.0996 to 0.1001 V/us).
     - crossing_peak_current at ff_hot.
   * - 30
     - The startup bench loaded vbp with two pixels.
     - serious
     - Fixed as in 21.
     - startup.
   * - 31
     - A code shift cannot resolve 0.5 LSB.
     - serious
     - The column row judges the decision-time shift in LSB and prints the code shift.
     - column_decision_shift.
   * - 32
     - Neighbours deciding together push the shared vbp up while a pixel is still armed (15 neighbours 190 ns before a mid-scale pixel: -1.76 LSB at ff_hot, -0.53 LSB at tt).
     - serious
     - Fixed. Each comparator samples vbp onto its own tail and replica gates through m50 and m51 while rst_b is low and its latch is armed, and holds it through the integration, so no neighbour reaches an armed pixel's bias.
     - column_decision_shift and column_decision_shift_240 (neighbours together 6 LSB before, at every corner); ``make column`` for the other leads.
   * - 33
     - Every lit pixel re-arms at once and pulls vbp down, and the column bench ordered its frames to avoid it (bright after bright: -0.50 LSB at ff_hot).
     - serious
     - Fixed as in 32. A decided pixel's kick stays on its held node, and m51 reconnects that node only as its re-arm takes the kick back. The column decks follow a lit frame with a lit one and with a dark one, and the frame order is fixed by the list of cases alone.
     - column_decision_shift and column_decision_shift_240 (the second lit frame); ``make column`` (dark after lit).
   * - 34
     - The pixel met its 4 uW by 0.5 nW, and the power-up sense draws all frame.
     - serious
     - Fixed for power: with the bias sample the armed current fell from 0.76 uA to 0.64 uA at tt, and a lower diode current was tried and reverted (failure log). The sense branch still draws 25 nA and is listed as not yet built.
     - pixel_power and analog_power (midscale); pending for the sense branch.
   * - 41
     - The kick acts as an input shift, so its time grows as 1/slope, and the column judged only mid-scale with leads of 100 ns or more.
     - serious
     - The column decks judge a pixel at mid-scale and at code 240, with neighbours spread over 2 us, together 0, 1, 2 and 6 LSB before it, the whole column in one light, dark after lit and lit after lit.
     - column_decision_shift_240; ``make column`` (doc/column.rst).
   * - 42
     - A smaller or non-swinging tail does not cut the step on vbp, and a tail kept on breaks the idle row.
     - serious
     - The fix keeps the tail switched and its size, and takes the whole column's gate charge off vbp during the integration instead.
     - column rows; idle_current.
   * - 43
     - Decoupling sized for 0.1 LSB would stall power-up.
     - serious
     - No decoupling was added. The startup bench loads vbp with twelve more tails and replicas behind their own bias samples on the following rst_b, so their held gates meet vbp only at the first reset, as a later row's would.
     - startup (first conversion).
   * - 44
     - A column buffer costs the pixel its power row and needs its own stability and start-up rows.
     - serious
     - No buffer was added, so no stability row applies.
     - pixel_power (midscale).
   * - 45
     - After only the 1 us reset, code 16 reads 22 (settled 15) at ss_cold, as cfeed charges only while armed.
     - serious
     - The datasheet's power-on reset holds rst_b and rst_n low 11 us after the rails rise.
     - startup.
