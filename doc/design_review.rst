Design review
=============

These tables follow the findings of the design review and say how the project answers each one. The numbers are those of the design review. Row S1 is a case of the second review of the plan. A test or run named as not built yet comes with a later step, and its item stands in signoff/pending until then.

Review of the plan
------------------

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
     - The 30-sample rows phase_rms, gain_rms and control_range in ``signoff run``, met with the refined table. tests/test_size.py compares the first sizing's predicted gain and phase spread of one VGA with 30 fixed-seed samples.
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
     - The supply_current row at every corner in ``signoff run``. The row safe_operating_area holds the collector current per emitter of every npn13G2 at every state, and tests/test_soa.py has cases just past and just inside 3 mA per emitter.
   * - 6
     - The gain budget left out emitter resistance
     - gm·re near 1 takes 8 to 9 dB off gm·R, and the least state fell under the -3 dB row.
     - serious
     - The hand gain is Gm = gm / (1 + gm(re + rb/(β+1))) with the model's re and rb, and the input pair has Nx = 4.
     - The peak_gain row at every corner in ``signoff run``. tests/test_size.py compares the first sizing's predicted gain at 60 GHz with a simulation of the same sizes.
   * - 7
     - The stack did not add up
     - 0.7 + 1.1 + 0.85 + 0.7 V is 3.35 V.
     - minor
     - The stack is restated from the hand calculation and a simulation of the 45 degree state at full scale.
     - tests/test_hand.py compares each node of the stack with benches/stack.sp at tt, and tests/test_soa.py compares the check's own figures at code 90 with the hand stack. The row safe_operating_area covers every state at every corner.
   * - S1
     - The sign inputs need about 2.5 V, which the 1.2 V control logic cannot drive (second review, case 1)
     - Quad bases driven directly at 1.2 V and 0.8 V put the input pair collectors at 0.33 V and the tail at 0.25 V, and the gain of state 0 at tt fell from +4.35 dB to -12.1 dB (one run of the schematic with the sign driver removed and the quad bases as ports).
     - serious
     - SI and SQ are 1.2 V logic inputs. The sign driver inside the cell (lv nmos pair, hv nmos cascodes, rppd loads and npn13G2 followers) makes the quad base levels from VDD, so its area, supply current and settling are in the cell's rows.
     - benches/states.sp drives SI and SQ at 0 and 1.2 V, and the project's row sign_logic_levels holds peak_gain with the logic 10% low. tests/test_hand.py compares the quad base levels with the hand calculation.

Review of the plan changes after the first sign-off
---------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 18 22 8 24 24

   * - #
     - finding
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - 8
     - The CI budget does not close on 2 cores with the split alone
     - A design that meets 20 dB runs 12 to 16 codes in each of the 35 range runs, and the transition and compression benches took about 50 of the first run's 146 CPU-minutes, 65 to 85 minutes on 2 cores before install and tests.
     - serious
     - The states and range benches are split, and every bench's CPU time is measured and cut where it lies. The AC benches save only the vectors that they read and go straight to gmin stepping away from 27 C. The transition run ends 1 ns after the step and the compression sweep stops after the first level past 1 dB.
     - The clean-clone runs of .ci/run under ``taskset -c 0,1`` and on 8 cores with every range run sweeping 16 codes, whose times stand in section CI of the design document.
   * - 9
     - The safe-operating-area check loses its worst states
     - The low codes are the worst case for the quads. At code 1 on the schematic at tt the quad VCE reads 1.51 V at 27 C and 1.66 V at -40 C, against the 1.6 V rating, and no bench runs every state.
     - serious
     - An operating-point sweep of all 256 states at every corner and at -40 and 125 C, as a command bench of the sign-off with its own row, which fails when a state is missing.
     - The command bench soa with its rows safe_operating_area_corners at every corner at 27 C and safe_operating_area at tt at -40, 27 and 125 C. The second fails at -40 C, where the I quads reach 1.684 V at code 5, so the row stands in signoff/pending. tests/test_soa.py holds each rating just past and just inside.
   * - 10
     - The wiring check missed control_range and could never gate CI
     - 1 Ohm of emitter wire costs about 0.5 dB at code 0 and 0.1 dB at code 10, so the range shrinks unseen.
     - serious
     - The build writes the project's own extracted netlist with the HBT wire resistance and RF net inductance, and every row, sample and fault runs on it.
     - ``ilisize extract`` writes Magic's netlist with the resistance of every wire to an npn13G2 terminal in series at the terminal, and the cell's ``extracted`` key names it, so every row, sample and fault of ``signoff run`` runs on it. signoff takes no inductor, so ``make inductance`` runs the states and range benches on the netlist with the RF inductance as well, at tt and hbt_wcs_res_wcs, in .ci/run. tests/test_extract.py.
   * - 11
     - Several optimiser workers duplicate trials and void the baseline
     - Two workers with one seed propose the same points, the trial count is per process, and a dead worker leaves its trial running.
     - serious
     - Workers seeded from the study seed and their index, a total trial count, heartbeats, a second named study for the baseline, and a failed trial that returns its area with a violation.
     - Not built yet (step optimise).
   * - 12
     - The nearest-edge rule can split OUTP and OUTN
     - Load resistors that straddle the midline send OUTP to one edge and OUTN to the other.
     - minor
     - One edge for each differential pair, and RF routes kept out of the DAC arrays and the decoupling.
     - All six RF ports stand on the top edge, OUTP and OUTN beside the mirror axis and each input pair above its devices. tests/test_rf.py holds that no metal of an RF net overlaps a DAC array or a decoupling capacitor.
   * - 13
     - DAC faults are seen only by control_range
     - I DAC bit 3 sources at twice their width, and Q DAC bit 2 switch with drain and gate exchanged, each moved only the control range.
     - serious
     - Both are [[fault]] entries with fails = "spec:control_range". Each patch carries the fault through the device list and the layout generator, so LVS passes and the extracted netlist holds it. At tt on the extracted cell with the rounded table they took the range from 9.73 dB to 5.67 dB and 6.02 dB (range bench through the project's runner).
     - The fault entries dac_bit_weight and dac_switch_miswired, both caught once the refined table met control_range (clean-clone run of commit 604092d).
   * - 14
     - Two further survivors move no row
     - The I sign keeper with drain and gate exchanged loads VREF, and one I quad device at Nx 4 moves nothing.
     - minor
     - Each stands in signoff/pending until a row or check sees it, or a measurement shows that it cannot change a figure of the specification.
     - Closed. The symmetry check (``make symmetry``) sees both, as the [[fault]] entries sign_keeper_miswired and quad_emitter_asymmetry of ``signoff run``, and their pending rows are gone.

Layout and code review after the first sign-off
-----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 18 22 8 24 24

   * - #
     - finding
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - 15
     - The transition bench reads slow settling as fast
     - An output that follows 1 - 0.9 exp(-t/10 ns) printed settle_ns = 1.37 and passed, because the final value came from the end of the same 2 ns run.
     - serious
     - The final value of each step comes from an AC point of the target state at its own operating point, and a run still beyond 6 degrees or 1 dB of it at its end fails.
     - tests/test_transition.py, where the 10 ns case fails in a 2 ns run and reads 21.13 ns in a 30 ns one, and a 1 ns case reads its settle time within 2%.
   * - 16
     - The runner loses jobs and failures
     - Two jobs with one name shared a folder, a failure that was not the runner's own error escaped the pool, and seed 0 was written as seed 1.
     - serious
     - Duplicate names are refused before any job starts, every exception is collected, and a seed is written as given or refused when ngspice cannot take it.
     - tests/test_runner.py, one case for each.
   * - 17
     - Two tests can pass on nothing
     - The strip-width test passed when the generator returned no strips, and the states bench test compared the post script with itself.
     - serious
     - The strip test asserts that its list is not empty and checks the drain across the via, and the states bench test holds the stand-in's figures to hand-worked numbers.
     - tests/test_layout.py and tests/test_states_bench.py, each with its bug planted in a copy by tests/planted.py.
   * - 18
     - The RF inputs are long, narrow and unequal
     - INIP runs 75.4 um and ININ 62.6 um on 0.3 um Metal3, about 25 and 21 Ohm of base resistance that the extraction leaves out.
     - serious
     - Ports at their devices, equal and wide P and N lines, and the project's own extracted netlist with the wire resistance at the device terminals.
     - Each input is now a TopMetal1 line 3 um wide from the top edge to a column of stacked cut arrays beside its base, 0.69 Ohm by ``ilisize rf``, the same for P and N. tests/test_rf.py compares the drawn lines of each pair and holds every port path under 2 Ohm. The own extracted netlist is not built yet.
   * - 19
     - The sign states see different collector links
     - i_collector_p reaches its two quads over 8.7 and 17.2 um, so the two signs differ in gain.
     - serious
     - Each pair collector equally far from both of its quads.
     - Each collector rises on Metal5 and joins the emitter bridge of its quads at the bridge's middle, halfway between the two emitters. tests/test_rf.py holds the two paths of each collector to the same wires and cuts.

Third review, after the first sizing and the first optimiser studies
--------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 18 22 8 24 24

   * - #
     - finding
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - 20
     - Single cuts and thin lines on every RF path, unseen by the sign-off
     - Each output pin reached its summing track through a 0.3 um Metal4 wire with one Via3 at each end, 19.6 to 22.4 Ohm, and each input ran 40 to 53 um of 0.3 um Metal3 through one Via2, 20.6 to 24.4 Ohm, on the generator of commit f85c3c3.
     - serious
     - Every layer change on an RF net carries an array of cuts, the ports stand at their devices on the top edge, and the generator refuses a layout in which a path from a port to a device terminal reaches 2 Ohm by the kit's typical sheet and cut resistances.
     - tests/test_rf.py holds every RF layer change to at least four cuts and every port path under 2 Ohm, and a single TopVia1 planted in a copy (tests/cases/rf_single_top_via.patch) is refused. The RF net table of the design document gives each path before and after.
   * - 21
     - P and N paths differ
     - The P input was 12.7 um and 3.8 Ohm longer than the N input in both VGAs, and the OUTN paths of the I VGA were 16 um longer than its OUTP paths.
     - serious
     - The P and N lines of each pair are drawn as translated or mirrored copies of one another, with the same layers, widths, lengths and cuts, and the I and Q halves as mirror images.
     - tests/test_rf.py compares the drawn RF shapes and cut counts of P with N and of I with Q, and a P input line 1% longer planted in a copy (tests/cases/rf_p_line_longer.patch) fails it. The symmetry check traces the RF ports on the GDS and compares their TopMetal1 lines, Metal5 and cut counts, and tests/test_symmetry.py fails it on a P line 1% longer drawn into a copy of the GDS.

A second draw of 14 structural mutants of the schematic (seed 9161, states and range benches at tt) left three real survivors. The symmetry check now sees two of them.

.. list-table::
   :header-rows: 1

   * - survivor
     - effect at tt on the schematic
     - test or run that covers it
   * - one I quad device at Nx 4
     - phase_rms 0.88 to 1.75 deg
     - the [[fault]] entry quad_emitter_asymmetry (``make symmetry``)
   * - the Q input pair's N device with collector and emitter exchanged
     - phase_rms 5.35 deg and gain_rms 0.89 dB
     - the [[fault]] entry input_pair_terminals_swapped (``make symmetry``)
   * - the bias divider's bottom resistor at twice its width
     - VB moves, phase_rms 0.88 to 1.52 deg
     - none yet; the divider is shared by both VGAs, so the symmetry check cannot see it, and the row ilisize:review:bias_divider_bottom stands in signoff/pending

