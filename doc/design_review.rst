Design review
=============

This table follows the findings of the design review of the plan and the cases of the second review, and says how the project answers each one. A test or run named as not built yet comes with a later step, and its item stands in signoff/pending until then.

.. list-table::
   :header-rows: 1
   :widths: 4 18 22 8 24 24

   * - #
     - finding
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - 1
     - Quad offset from the kit's HBT mismatch sinks phase error and control range
     - A quad steered by a small control voltage turns the 10% emitter-area spread of each npn13G2 into an offset vector of about 5% of full scale, which a fixed table cannot remove.
     - serious
     - The quads only select the sign. The in-cell sign driver holds the quad bases about 0.38 V apart, so each quad is fully switched. The magnitudes come from binary-weighted sg13_lv_nmos DACs.
     - The 30-sample rows phase_rms, gain_rms and control_range in ``signoff run``. The test that compares the first sizing's predicted gain spread with 30 samples is not built yet (step size).
   * - 2
     - The I/Q rotation sense was reversed
     - With Q lagging I, a perfect circuit reads 105.5 degrees RMS and the planted sense fault reads 0 degrees.
     - serious
     - benches/states.sp drives Q leading I by 90 degrees, so the table gives a·e^(+jθ).
     - tests/test_states_post.py, where an ideal e^(+jθ) set reads 0 degrees and an e^(-jθ) set reads 105.5 degrees.
   * - 3
     - A table refitted to the faulty sizes calibrates the tail fault away
     - A table rebuilt with a shrunk I tail scales Q down to match, and no row fails.
     - serious
     - The table is its own step (``ilisize table``, ``make table``) and a committed file. The netlist and layout targets never rewrite it. A [[rebuilt]] entry compares the committed table with the one that the clean sizes give.
     - The fault entry tail_shrunk (fails spec:gain_rms with the committed table) and the [[rebuilt]] entry of the table.
   * - 4
     - A sense swap in the netlist generator alone never reaches the signed-off netlist
     - signoff simulates the netlist extracted from the layout, so a schematic-only swap fails LVS and leaves the extracted sense right.
     - serious
     - The netlist writer and the layout generator read one device list (ilisize/circuit.py). The sense fault patches that list, so both views carry the swap and LVS passes.
     - The fault entry iq_sense_inverted (fails spec:phase_rms).
   * - 5
     - An rhigh reference takes the supply over 15 mA, and collector current was not checked
     - rhigh moves 25% at the res corners, against 10% for the rppd loads.
     - serious
     - The reference resistor is rppd, like the loads. The hand calculation gives 11.1 mA at the 45 degree state with rppd at its bcs sheet resistance.
     - The supply_current row at every corner in ``signoff run``. The safe-operating-area check with collector current per emitter is not built yet (check safe_operating_area).
   * - 6
     - The gain budget left out emitter resistance
     - gm·re near 1 takes 8 to 9 dB off gm·R, and the least state fell under the -3 dB row.
     - serious
     - The hand gain is Gm = gm / (1 + gm(re + rb/(β+1))) with the model's re and rb, and the input pair has Nx = 4.
     - The peak_gain row at every corner in ``signoff run``. The test that compares the predicted gain with a simulation at one point is not built yet (step size).
   * - 7
     - The stack did not add up
     - 0.7 + 1.1 + 0.85 + 0.7 V is 3.35 V.
     - minor
     - The stack is restated from the hand calculation and a simulation of the 45 degree state at full scale.
     - tests/test_hand.py compares each node of the stack with benches/stack.sp at tt. The safe-operating-area check at every corner is not built yet.
   * - 8
     - The sign inputs need about 2.5 V, which the 1.2 V control logic cannot drive (second review, case 1)
     - Quad bases driven directly at 1.2 V and 0.8 V put the input pair collectors at 0.33 V and the tail at 0.25 V, and the gain of state 0 at tt fell from +4.35 dB to -12.1 dB (one run of the schematic with the sign driver removed and the quad bases as ports).
     - serious
     - SI and SQ are 1.2 V logic inputs. The sign driver inside the cell (lv nmos pair, hv nmos cascodes, rppd loads and npn13G2 followers) makes the quad base levels from VDD, so its area, supply current and settling are in the cell's rows.
     - benches/states.sp drives SI and SQ at 0 and 1.2 V, and the project's row sign_logic_levels holds peak_gain with the logic 10% low. tests/test_hand.py compares the quad base levels with the hand calculation.
