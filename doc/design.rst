Vector modulator design
=======================

The vector modulator sets the phase and amplitude of a 60 GHz differential signal by summing the output currents of two Gilbert-cell variable-gain amplifiers (VGAs) on one pair of rppd load resistors, as in the vector modulator of the beamformer paper (section II.A, Fig. 3). The I VGA takes the I input and the Q VGA the Q input, which leads I by 90 degrees. In each VGA an npn13G2 input pair is fed from a binary-weighted sg13_lv_nmos current DAC, which sets the magnitude of the gain, and an npn13G2 quad above it, switched fully one way or the other, sets its sign.

Normal operation
----------------

A control state holds a sign and a 7-bit DAC code for each VGA. The output is the I input times the I gain plus the Q input times the Q gain, so the two codes and signs place the output vector in any quadrant. The state table in cells/vector_modulator_states.csv gives the 256 states of 16 phase steps of 22.5 degrees and 16 amplitude steps of 2 dB.

The sign inputs SI and SQ are 1.2 V logic, like the DAC bits. A sign driver inside the cell turns each into the two quad base levels, about 2.5 V on the conducting side and 0.38 V lower on the other. A logic 1 makes that VGA's gain negative.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - VDD
     - supply
     - 3.3 V
   * - VSS
     - supply
     - ground and substrate
   * - INIP, ININ
     - input
     - I signal, differential, AC coupled
   * - INQP, INQN
     - input
     - Q signal, differential, AC coupled
   * - OUTP, OUTN
     - output
     - summed vector, differential
   * - SI, SQ
     - input
     - sign of the I and Q VGA, 1.2 V logic, 1 is negative
   * - DI[6:0], DQ[6:0]
     - input
     - magnitude code of the I and Q VGA, 1.2 V logic

Circuit
-------

The cell is generated from sizes/vector_modulator.toml. ilisize/circuit.py turns the sizes into one device list, from which ``ilisize netlist`` writes cells/vector_modulator.spice and ``ilisize layout`` draws the GDS, so the two views cannot drift apart.

.. list-table::
   :header-rows: 1

   * - block
     - devices
   * - input pair, per VGA
     - two npn13G2 with Nx = 4, bases biased from VB through 2.09 kOhm of rppd
   * - quad, per VGA
     - four npn13G2 with Nx = 2, collectors on OUTP and OUTN
   * - DAC, per VGA
     - seven binary-weighted sg13_lv_nmos sources of 2 um by 0.5 um per unit, each with a series switch of 2 um by 0.13 um per unit driven by its bit, and a keeper
   * - reference
     - 13.5 kOhm of rppd from VDD into a diode-connected sg13_lv_nmos of 8 um by 0.5 um
   * - bias
     - an rppd divider from VDD giving VB (input bases, cascode gates) and VLOGIC (threshold of the sign driver)
   * - sign driver, per VGA
     - an lv nmos pair of 10 um by 0.13 um steering 101 uA, thick-oxide sg13_hv_nmos cascodes of 6 um by 0.45 um with keepers, 4.25 kOhm rppd loads and npn13G2 followers with 44.3 kOhm rppd pull-downs
   * - loads
     - two rppd resistors of 121 Ohm
   * - decoupling
     - five cap_cmim of 20 um square on VDD and one of 10 um square on each of VREF, VB and VLOGIC

The keeper is a long lv nmos that holds about 1 uA in each tail. Without it, a tail at code 0 floats up towards VB and the open DAC switches see more than their rated voltage. The sign driver has the same keepers on the sources of its cascodes, which would otherwise be held only by leakage on the side that carries no current. Without them the operating point of the states bench failed to converge at some states at 125 C.

The sign driver keeps every lv device under 1.2 V. Its lv pair switches between the logic input and VLOGIC, about 0.9 V, so a 1.2 V logic 1 takes all the current and a logic 0 leaves it to the other side. The hv cascodes, with their gates on VB, take the drain voltage up to the loads at VDD. They are 6 um wide so that their sources sit high enough to leave the conducting lv device out of deep triode. With 2 um cascodes the side that VLOGIC drives still took part of the current when SI was high, and the quad drive fell to 0.25 V in one direction against 0.38 V in the other, in a sweep of the cascode width on the schematic at tt through the project's runner. The followers shift the drive nodes down by one VBE to the quad bases, and see at most about 1.3 V from collector to emitter, under the 1.6 V rating of npn13G2.

Characterisation
----------------

``ilisize characterise`` sweeps the collector current of npn13G2 at Nx = 1, 2 and 4, at VCE of 0.8 V and 1.2 V and at the five corners, and reads fT from h21 and fmax from Mason's U in their 20 dB per decade regions (doc/characterisation.rst). Current density is the collector current over Nx times the 0.07 um by 0.9 um emitter of the SG13G2 Process Specification (section 3.1). The table gives the density of the greatest fT and fmax of each sweep, a point of a grid of 24 a decade, from characterisation/npn13g2.csv as ``make characterise`` wrote it with the code of commit ffd09ca. The two corners that share an HBT section give the same figures.

.. list-table::
   :header-rows: 1

   * - corner
     - Nx
     - peak fT at 0.8 V and 1.2 V (mA/um2)
     - peak fmax at 0.8 V and 1.2 V (mA/um2)
     - fT and fmax at 1.2 V (GHz)
   * - tt
     - 1
     - 38.3, 42.2
     - 31.6, 42.2
     - 352, 460
   * - tt
     - 2
     - 38.3, 42.2
     - 31.6, 42.2
     - 353, 458
   * - tt
     - 4
     - 38.3, 42.2
     - 31.6, 42.2
     - 353, 456
   * - hbt_wcs_res_wcs and hbt_wcs_res_bcs
     - 1
     - 34.8, 42.2
     - 28.7, 38.3
     - 295, 362
   * - hbt_wcs_res_wcs and hbt_wcs_res_bcs
     - 2
     - 34.8, 42.2
     - 28.7, 38.3
     - 295, 362
   * - hbt_wcs_res_wcs and hbt_wcs_res_bcs
     - 4
     - 34.8, 42.2
     - 28.7, 38.3
     - 295, 361
   * - hbt_bcs_res_bcs and hbt_bcs_res_wcs
     - 1
     - 42.2, 42.2
     - 38.3, 46.4
     - 428, 598
   * - hbt_bcs_res_bcs and hbt_bcs_res_wcs
     - 2
     - 38.3, 42.2
     - 34.8, 42.2
     - 428, 595
   * - hbt_bcs_res_bcs and hbt_bcs_res_wcs
     - 4
     - 38.3, 42.2
     - 34.8, 42.2
     - 428, 591

The input pair of the first sizes carries 3.21 mA at Nx = 4, 12.7 mA/um2, well below the peak, where fT is about 290 GHz at tt.

The pass is 30 jobs, one single-threaded ngspice each. Three runs of ``ilisize characterise --timing`` with the code of commit ffd09ca under ``taskset -c 2-7``, where all cores means 6, took 15.7, 17.7 and 16.3 s on 1 worker and 4.5, 4.3 and 3.8 s on 6 workers, ratios of 3.50, 4.10 and 4.30. Other simulations shared those cores during all three runs. CI runs the reduced sweep of tt and Nx = 4 at both voltages as a test.

First sizes
-----------

The sizes of sizes/vector_modulator.toml come from ``ilisize size`` (doc/first_sizing.rst), as they did from commit 3b20ed3. No optimised sizes have signed off yet (section Optimiser). Before commit 3b20ed3 the sizes came from the hand calculation below, which ilisize/hand.py carries out from any sizes, and the subsections keep its numbers for the hand sizes. The first sizing differs from the hand sizes in the geometry of nine rppd resistors, among them a load of 137.9 Ohm against 121 Ohm and a reference of 52.7 um against 52.0 um. The kit values are the typical rppd sheet resistance of 260 Ohm per square with 35e-6 Ohm m at each head, and the npn13G2 model's re = 7.13 Ohm and rb = 28.9 Ohm at Nx = 4 and a forward gain of about 253.

The first sizes were not adopted at first. The sign-off of commit 4e432c5 on six cores, stopped once it had read them, gave a control range of 17.14 dB at tt sample 14 and 17.52 dB at sample 11, where code 9 missed phase_rms with 6.48 degrees. A trial of the same sizes through ``ilisize.optimise.Trial`` with the code of commit c0881dc showed the cause. At tt, without mismatch, its table already read 4.33 degrees at code 9, against 1.03 degrees for the hand sizes, because the nearest state of each phase left a large error at that code. The state table now chooses the states of each code together (section State table), and the same trial with the code of commit 3b20ed3 read 0.82 degrees at code 9 and a least control range of 25.99 dB over the corners and seeds 1 to 6, 11 and 14. That sign-off also found each 4 um load of the hand sizes carrying 5.2 mA at hbt_bcs_res_bcs, 1.30 mA/um, over the 1.2 mA/um that the SG13G2 Process Specification (section 2.8) allows rppd, and the loads of the first sizing are 4.5 um wide, 1.16 mA/um.

Reference and DAC
~~~~~~~~~~~~~~~~~

The reference resistor of 13.5 kOhm sees 3.3 V less the diode's gate voltage of about 0.57 V, so it carries 202 uA. The diode is four unit widths wide, so the unit current is 50.5 uA and code 127 gives 6.42 mA. Because the loads and the reference are both rppd, the tail current falls as the loads rise, and the output swing holds over the res corners.

Stack at 3.3 V
~~~~~~~~~~~~~~

The stack is worked at the 45 degree state with both DACs at code 90, where the current is largest.

.. list-table::
   :header-rows: 1

   * - node
     - hand calculation
     - reason
   * - OUTP, OUTN
     - 2.75 V
     - half of each tail, 2 x 2.27 mA, in 121 Ohm
   * - quad base, conducting side
     - 2.50 V
     - VDD less one follower VBE of 0.8 V
   * - quad base, other side
     - 2.07 V
     - 101 uA in 4.25 kOhm below it
   * - input pair collectors
     - 1.62 V
     - one quad VBE of 0.88 V below the base
   * - VB
     - 1.61 V
     - divider of 5.50, 2.29 and 2.91 kOhm
   * - tails
     - 0.73 V
     - one input VBE of 0.88 V below VB
   * - VLOGIC
     - 0.90 V
     - bottom of the divider

The quads then have about 1.1 V from collector to emitter and the input pairs about 0.9 V, under the 1.6 V rating. The DAC switch and source share the 0.73 V below the tail. tests/test_hand.py runs benches/stack.sp at tt and holds each node to the hand value.

Gain
~~~~

At code 127 each input device carries 3.21 mA, so gm = 124 mS and gm·re = 0.88. The base resistance adds rb/(β+1) = 0.11 Ohm. The transconductance is then Gm = gm / (1 + gm(re + rb/(β+1))) = 65 mS, and into 121 Ohm beside the 50 Ohm load (35.4 Ohm) the low-frequency gain of state 0 is 2.31, or +7.3 dB. The output pole and the input pair's fall of current gain at 60 GHz take about 3 dB off this.

The degeneration also makes the gain grow more slowly than the current. Code 90 gives 0.83 of the transconductance of code 127, not 0.71, so the 45 degree states of a table rounded from a·cos θ and a·sin θ come out about 1.3 dB above the 0 degree states. The refined table (section State table) removes this deterministic error.

Supply current
~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - branch
     - typical
     - rppd at its bcs sheet resistance
   * - two tails at code 90
     - 9.09 mA
     - 10.10 mA
   * - reference
     - 0.20 mA
     - 0.22 mA
   * - bias divider
     - 0.31 mA
     - 0.34 mA
   * - sign driver tails and followers
     - 0.41 mA
     - 0.45 mA
   * - total
     - 10.0 mA
     - 11.1 mA

Both stay well under the 15 mA of the specification.

State table
-----------

``ilisize table`` writes cells/vector_modulator_states.csv and its ngspice form cells/vector_modulator_states.inc. It works at tt on the schematic with an estimate of the wiring capacitance, and never on another corner, a mismatch sample or the extracted netlist.

The schematic is the text that ``ilisize netlist`` makes from the same sizes. ilisize/wiring.py builds the layout with the layout generator and takes each net's metal from it, the shapes that the generator claims for the net, its routes and the device landings on it. The area and edge of that metal on each layer, with overlaps counted once, times the area and edge capacitance of the layer in the kit's technology LEF give the net's capacitance to substrate, for Metal3 12.0 aF/um2 and 44.8 aF/um. Shielding, coupling between nets, metal inside the PCells and vias are left out. The estimate is a capacitor from each net to VSS in build/table/vector_modulator_wired.spice.

benches/vga_sweep.sp runs each VGA over its 128 codes and both signs with the other VGA at code 0, one operating point and one AC point each, with the fixture of the states bench. A state is predicted as the I curve plus the Q curve, less the point with both VGAs at code 0. Its target is 10^(-m/10) e^(jθ) times a reference gain. The reference has the phase of the I VGA at full scale and the least reach of the predicted vectors over the 16 phases of the top code. The least axis gain would be too large, because each VGA lags by some 15 degrees at a quarter of full scale, so at 67.5 degrees the I component takes from the Q one and the Q VGA at full scale falls short.

At low codes the lag grows fast. With the first sizes at tt each VGA lags its full-scale phase by 50 degrees at code 9 and by 80 degrees at code 4, so the candidates of a low amplitude code lie on a turned and uneven grid, and the nearest candidate of each state left errors of 4 to 9 degrees in some states of codes 9 to 15. The rows phase_rms and gain_rms measure each state against state 0 of its code and against the code's mean level, not against the target, so the table chooses the 16 states of each amplitude code together. It keeps the 24 candidates nearest each state's target of all 4 x 128 x 128. For each candidate of state 0, and for 13 levels from 0.3 dB under to 0.3 dB over the code's aim, it takes for each other state the candidate nearest in phase to state 0 turned by the state's step and nearest in level. Of these sets it keeps the one whose phase_rms over 6 degrees, gain_rms over 1 dB and mean level's distance from the aim over 1 dB, squared and summed, is least. The nearest set is tried first and kept on a tie.

A copy of benches/range.sp with its stop limits raised then runs the 256 chosen states. The VGAs share the load, so a measured state lies up to 0.8% from its prediction, and one correction pass adds each state's measured difference and chooses again.

Every simulated gain is rounded to 1e-6 before any choice, so that the committed table and the one the build makes agree byte for byte. ``make table`` took 22 CPU-seconds for the sizes of commit 3b20ed3, of which the two choices took about 4.

The table compares the estimate with the capacitors that the extracted netlist of commit 33387ff holds on the same nets.

.. list-table::
   :header-rows: 1

   * - net
     - estimate
     - extracted to VSS
     - extracted to other nets
   * - OUTP
     - 8.19 fF
     - 4.96 fF
     - 9.88 fF, of which 5.95 fF to the collector nets and 2.23 fF to OUTN
   * - OUTN
     - 8.54 fF
     - 5.97 fF
     - 9.39 fF
   * - INIP
     - 8.73 fF
     - 2.72 fF
     - 14.75 fF, of which 7.95 fF to ININ
   * - ININ
     - 7.42 fF
     - 2.65 fF
     - 13.09 fF

The estimate lies between the extracted capacitance to VSS and the total. The largest part it misses is the 7.95 fF between INIP and ININ, which a differential signal sees at twice its value.

On the schematic with the estimate at tt, the table of commit b57abf1 meets both limits at codes 0 to 11, with at most 2.68 degrees and 0.48 dB, and reads 0.25 degrees and 0.01 dB at code 0. Code 12 reads 6.32 degrees, and the control range there is 21.9 dB. The table below gives single runs of benches/states.sp and benches/range.sp through the project's runner on the extracted netlist, with the first table of commit 33387ff and then the table of commit b57abf1. The range bench ran with its stop limits raised so that every code ran, and control_range_db comes from benches/states_post.py with the limits of the specification.

.. list-table::
   :header-rows: 1

   * - point
     - phase_rms (deg)
     - gain_rms (dB)
     - peak_gain (dB)
     - supply (mA)
     - control_range (dB)
   * - tt
     - 5.36, 1.12
     - 0.63, 0.08
     - 3.54, 3.17
     - 9.64, 8.57
     - 9.73, 23.55
   * - hbt_wcs_res_wcs
     - 5.49, 2.00
     - 0.68, 0.15
     - 1.68, 1.14
     - 8.49, 7.55
     - 7.91, 23.93
   * - hbt_wcs_res_bcs
     - 6.16, 1.11
     - 0.69, 0.15
     - 2.27, 1.91
     - 10.12, 8.99
     - 0.00, 22.63
   * - hbt_bcs_res_bcs
     - 5.08, 0.51
     - 0.58, 0.08
     - 5.46, 5.11
     - 11.02, 9.78
     - 11.79, 23.07
   * - hbt_bcs_res_wcs
     - 4.54, 1.64
     - 0.58, 0.16
     - 4.78, 4.17
     - 9.27, 8.23
     - 8.22, 24.34
   * - tt, seeds 1 to 5
     - 5.21 to 5.74, 1.33 to 1.81
     - 0.66 to 0.70, 0.14 to 0.34
     - 2.96 to 3.47, 2.56 to 3.03
     - 9.47 to 9.88, 8.42 to 8.76
     - 7.77 to 12.05, 23.50 to 31.87

With the new table, codes 0 to 11 met both limits at all ten points, with at most 4.21 degrees and 0.71 dB. The largest supply of codes 1 to 15 in these runs was 7.23 mA, against 9.78 mA at code 0.

The table below gives phase_rms and gain_rms of each amplitude code of the first sizes at tt, on the wired schematic, from the range bench of ``ilisize.optimise.Trial`` run once with the code of each commit. Each trial builds its own table as ``ilisize table`` does.

.. list-table::
   :header-rows: 1

   * - amplitude code
     - nearest states, commit c0881dc
     - chosen states, commit 3b20ed3
   * - 0
     - 0.24 deg, 0.02 dB
     - 0.09 deg, 0.02 dB
   * - 1
     - 0.26 deg, 0.03 dB
     - 0.09 deg, 0.02 dB
   * - 2
     - 0.42 deg, 0.02 dB
     - 0.26 deg, 0.03 dB
   * - 3
     - 0.53 deg, 0.03 dB
     - 0.30 deg, 0.02 dB
   * - 4
     - 0.42 deg, 0.05 dB
     - 0.39 deg, 0.04 dB
   * - 5
     - 0.52 deg, 0.11 dB
     - 0.36 deg, 0.05 dB
   * - 6
     - 1.07 deg, 0.10 dB
     - 0.54 deg, 0.11 dB
   * - 7
     - 1.51 deg, 0.19 dB
     - 0.79 deg, 0.22 dB
   * - 8
     - 1.24 deg, 0.34 dB
     - 0.55 deg, 0.10 dB
   * - 9
     - 4.33 deg, 0.25 dB
     - 0.82 deg, 0.09 dB
   * - 10
     - 2.67 deg, 0.27 dB
     - 1.83 deg, 0.18 dB
   * - 11
     - 1.77 deg, 0.48 dB
     - 1.24 deg, 0.31 dB
   * - 12
     - 4.79 deg, 0.40 dB
     - 2.00 deg, 0.31 dB
   * - 13
     - 4.66 deg, 0.28 dB
     - 1.68 deg, 0.55 dB
   * - 14
     - 4.72 deg, 0.85 dB
     - 2.88 deg, 0.41 dB
   * - 15
     - 5.51 deg, 0.76 dB
     - 3.96 deg, 0.76 dB

The chosen states read at most 2.0 degrees down to code 13, where the nearest ones read up to 4.8 degrees from code 9 on. The trial of commit 3b20ed3 also ran at the four other corners and at seeds 1 to 6, 11 and 14, and its least control range was 25.99 dB, at seed 11, where code 14 missed phase_rms. The trial of commit c0881dc ran at tt and seeds 1, 2, 11 and 14, and its least control range was 21.85 dB, at seed 11.

Layout
------

``ilisize layout`` places the kit's own PCells, cached per size under build/devices/, and wires them with gdstk. The generator is the package ilisize/layout, one module a stage: parts from the kit's PCells and their cache, the DAC array, the placement, the router, the wiring and the writer, with the hand currents and the shared geometry in two modules of their own. tests/test_layout_split.py draws the committed sizes with the generator of commit ef40edd, which split it, and with that of commit e72e9ab, the single file before, and KLayout's XOR of the two finds no shape on any layer. The I and Q halves are mirror images about the output, with the quads in two rows whose collectors face the OUTP and OUTN tracks and the load resistors between them. Each DAC is a common-centroid array of its 127 unit sources of 2 um, three rows deep, in which every bit is point-symmetric about the centre, with a dummy at each row end. Each switch is one PCell with one finger a unit.

Every wire that carries a large DC current is sized from the current limits of the kit's technology LEF, which states no temperature, so the layout takes them as the limits at 125 C. The currents are the hand values at the res bcs corner with 10% margin. Each switch finger is two units wide. An inner Metal1 strip of a switch collects the current of the fingers on both sides, 0.25 mA at two units of the first sizing, more than the 0.16 um strip of the kit PCell carries at 1 mA/um, so the layout widens the strips to 0.25 um there, and it refuses fingers whose strips would need more than 0.3 um. Fingers of one unit gave the extracted cell 542 lv MOS and 3,705 equations, and fingers of two units 436 and 3,144, so that 32 states of the range bench at tt and seed 1 took 9.0 and 10.0 s of analysis in two ngspice runs against 13.2 s in one, each a single ngspice process outside the runner on the extracted netlist of its layout.

The nets are routed on a grid of Metal3 and Metal4 tracks at a pitch of 0.65 um, with a column on x = 0, so that each Q net copies the mirror image of its I net. A pin whose current is at most 0.4 mA, the limit of one Via2, one Via3 and a wire of one track, lands with one via, and a heavier pin needs a path three tracks wide. The grid spans the wider half of the cell on both sides, and its columns past the narrower half are blocked. It once spanned the narrower half, so with an I DAC of 1 um units, the sizes of the planted fault tail_shrunk, the pull-down at the edge of the wider Q half held no node and the layout failed. The committed sizes draw the same GDS either way, shape for shape.

RF wiring
~~~~~~~~~

The RF paths are drawn by their own stage, ilisize/layout/rf.py, before the router runs, so that each is short, rich in cuts and symmetric by construction. All six RF ports stand on the top edge on TopMetal1, with their pins and labels at the edge. OUTP and OUTN sit on either side of the mirror axis, and each input pair above its devices.

Each input device has a feed column 3 um wide beside its collector and emitter, as tall as the device, which carries an array of cuts at every layer from Metal1 to TopMetal1. The base pin runs on into the column in Metal1 and Metal2. A TopMetal1 line as wide as the column rises from it to the top edge. The P and N devices stand side by side in one row, so their feeds are translated copies and the two lines have the same length.

Each input collector reaches its two quad emitters through Metal5. The two quads stand in one column, one in each row, and a Metal5 bridge as wide as their emitters joins them across both output tracks. Both quad rows share their column starts, so quads of unequal size still stand one above the other. The collector rises on a Metal5 column 3 um wide beside the bridge and joins it at its middle, halfway between the two emitters, so both sign states see the same link. The input devices are wider than the quads, so each column meets its collector at another place. The Via4 and Metal5 over each collector keep to a window of its column as wide as the narrowest meeting, 2.43 um, so that all four links are drawn alike.

OUTP and OUTN are TopMetal1 lines 6 um wide that stand 4 um apart about the mirror axis. At the 1.64 um TopMetal1 space their coupling in Magic's extraction was 5.02 fF, and at 4 um it is 4.34 fF, against 2.28 fF for the routed port wires of commit f85c3c3. Both run from the top edge to the far side of the OUTN track. Each drops onto its own track through a plate of Metal4 and Metal5 that reaches from its track to within 0.24 um of the middle between the tracks, so the OUTN plate is the image of the OUTP plate about that middle. The current of OUTN runs 2.2 um further down the same line, 0.007 Ohm. The I quads sit nearer the OUTP tap and the Q quads nearer the OUTN tap by the same amount, so the differential path of each VGA has the same length. Each track is at least 2 um wide and runs over the whole of its outermost collectors, whose landings cover that width. It is doubled in Metal4 with Via3 arrays along its length, except within 0.24 um of either plate and under the collector links. Metal4 beside the other output's plate took the coupling of OUTP and OUTN from 5.02 to 7.53 fF. Metal4 under the links took the coupling of each collector to the two outputs from 3.5 to 4.5 fF to 4.9 to 6.8 fF, and phase_rms in the sign-off from 3.67 to 4.38 deg (runs of commit b89a368 and of its parent's layout). The loads keep the wiring of section Layout.

The generator refuses a layout in which a path from a port to a device terminal reaches 2 Ohm, and one in which a TopMetal1 or Metal5 shape of an RF net comes within the layer's space of another net. The resistances use the typical sheet resistances of the IHP SG13G2 open source Process Specification (Rev. 1.2, section 2.13), 110 mOhm per square for Metal1, 88 for Metal2 to Metal5 and 18 for TopMetal1, and its resistances per cut (section 2.14), 9 Ohm for Via1 to Via4 and 2.2 Ohm for TopVia1. The TopVia1 and TopMetal1 rules come from the IHP SG13G2 Open Source Layout Rules (Rev. 0.4, sections 5.21 and 5.22). ``ilisize rf`` prints every RF path with its wires, cuts and resistance.

The table gives each RF path before and after. Before is the generator of commit f85c3c3, whose router drew the paths, measured from its routes and planned shapes. After is ``ilisize rf`` on commit 51f216f. A path ends where its wire reaches the device's terminal. For the old paths that is the Metal2 landing, so the terminal's own Via1 is left out there.

.. list-table::
   :header-rows: 1

   * - path
     - before, f85c3c3
     - Ohm
     - after
     - Ohm
   * - INIP to qi_pair_p base
     - Metal3 52.6 um by 0.3 um, one Via2
     - 24.43
     - TopMetal1 21.25 um by 3 um, TopVia1 x21, Via4, Via3, Via2 and Via1 x98 each, Metal1 0.2 um
     - 0.689
   * - ININ to qi_pair_n base
     - Metal3 39.6 um by 0.3 um, one Via2
     - 20.62
     - as INIP
     - 0.689
   * - INQP and INQN to their bases
     - as INIP and ININ
     - 24.43, 20.62
     - as INIP
     - 0.689
   * - i_collector_p to qi_quad_1 and qi_quad_2
     - Metal4 2.6 um by 1.94 um, then Metal5 bridge, 8.0 and 16.6 um
     - 1.17, 3.06
     - Via1 to Via3 x90 each, Via4 x30, Metal5 column 10.2 um by 3 um, 3.7 um across, 4.3 um of bridge, Via4 to Via2 x27 each
     - 2.108, 2.108
   * - i_collector_n to qi_quad_4 and qi_quad_3
     - Metal4 3.9 um by 1.94 um, then Metal5 bridge, 11.7 and 20.3 um
     - 1.36, 3.25
     - as i_collector_p
     - 2.108, 2.108
   * - OUTP to r_load_p
     - Metal4 3.25 um by 0.3 um with one Via3 at each end, Metal3 track
     - 19.59
     - TopMetal1 8.0 um by 6 um, TopVia1 x18, Via4 x98, Via3 x56, Metal3 track, Via2 x33
     - 0.777
   * - OUTP to its farthest collector
     - as above, to qq_quad_3
     - 21.06
     - as above, 25.1 um of track, 5.6 um of it doubled, Via2 x36, Via1 x45, to qq_quad_3
     - 1.842
   * - OUTN to r_load_n
     - Metal4 8.45 um by 0.3 um with one Via3 at each end, Metal3 track, Metal2 stub
     - 21.03
     - as OUTP, with 10.2 um of TopMetal1
     - 0.784
   * - OUTN to its farthest collector
     - as above, to qi_quad_4
     - 22.36
     - as OUTP, to qi_quad_4
     - 1.849

The Q collector links read as the I ones in both columns. Before, the review's measurements of the same commit differ by up to 0.7 um in length, because they start and end the paths elsewhere. tests/test_rf_gds.py measures two of the paths on the GDS with KLayout's resistance extraction over Metal1 to TopMetal1, and on commit 51f216f reads 0.697 Ohm from INIP to the base of qi_pair_p and 1.441 Ohm from OUTP to the collector of qi_quad_3, 1.2% over and 2.6% under the generator's figures. tests/test_rf.py holds the INIP path to a hand calculation of its wires and cuts.

Benches
-------

All benches drive the cell as the measurement conditions of the specification say, with ideal sources and the 50 Ohm and 20 fF loads behind DC blocks.

.. list-table::
   :header-rows: 1

   * - bench
     - what it runs
     - figures
   * - benches/states.sp
     - one operating point and one AC point at 60 GHz for each of the 16 phase states of the top amplitude code
     - phase_rms_deg, gain_rms_db, peak_gain_db, supply_ma
   * - benches/range.sp
     - the same point for the amplitude codes from the top down, 16 phase states each, stopping after the first code that misses the phase_rms or gain_rms limit
     - control_range_db
   * - benches/band.sp
     - the 16 phase states of code 0 at 57, 60, 63 and 66 GHz
     - phase_rms_max_deg
   * - benches/transition.sp
     - an AC point at 60 GHz of each target state at its own operating point, then a transient at 60 GHz across the control steps from state 0 to 8 and 0 to 4 that ends 1 ns after the step
     - settle_ns
   * - benches/compression.sp
     - transients of state 0 at drive levels from -40 dBm up, six carrier periods kept after six of settling, stopping after the first level compressed by more than 1.02 dB
     - ip1db_dbm
   * - benches/stack.sp
     - the operating point of the 45 degree state at full scale, for the hand calculation
     - node voltages and supply current

The states and range benches share their drive, load and solver settings (benches/ac_fixture.inc) and the point that they solve for each state (benches/state_point.inc), and one post script computes every figure from the complex gains. The rows that need only the top code, with their temperature, logic level and fault runs, therefore never pay for the lower codes. No state after the first code that misses a limit counts towards the control range, so the range bench stops there, and the post script refuses a run that stopped at a code that meets both limits.

The supply figure is the largest current of the 16 states of the top code. No state of a lower code holds more DAC units, code_i plus code_q, than the state of the top code at its phase (tests/test_table.py checks this of the table), so none draws more. The refined table moves single codes up at low amplitudes, so the stronger property, that neither code grows, no longer holds, and the test that asks for it stands as an expected failure with that reason.

Five solver settings in benches/ac_fixture.inc keep the extracted cell inside the time of CI. KLU gave the same gains to nine digits as the default solver, in a tenth of the time. A nodeset on VREF, VB and VLOGIC starts each operating point with the DAC sources on, where the default guess of 0 V left the nodes between the open switches and the sources floating and sent ngspice into gmin stepping. No other node is set, because a guess of 1.6 V at the four collectors, within 10 mV of their solution, sent most states at 27 C into gmin stepping. reltol is 1e-4, without which some operating points at 125 C failed outright. Only the vectors that the benches read are saved, since storing all 3,705 nodes and branches of the extracted cell took nearly a third of the time of a state at 27 C. Away from 27 C the operating point goes straight to gmin stepping (option noopiter). ngspice starts and limits each HBT's base-emitter voltage at a value worked out from its saturation current at 27 C, so at -40 and 125 C the direct Newton iteration failed at every state after up to 100 iterations, and gmin stepping starts from zero either way.

Each operating point costs about 15 Newton iterations from a cold start. ngspice rebuilds the matrix and the solution for every analysis in a control loop, so the order of the states and any solution of the state before are lost, and no control command sets a nodeset. The table gives the CPU time of each AC bench before and after the last two settings, from single runs through the project's runner on the same extracted netlist. Every gain, phase and supply current was the same in both forms, for all 256 states at tt at 27, 125 and -40 C and at hbt_bcs_res_bcs and hbt_wcs_res_bcs at 27 C.

.. list-table::
   :header-rows: 1

   * - bench and condition
     - states
     - CPU before
     - CPU after
   * - states, tt, 27 C
     - 16
     - 6.6 s
     - 5.3 s
   * - states, tt, 125 C
     - 16
     - 38.4 s
     - 26.3 s
   * - states, tt, -40 C
     - 16
     - 26.1 s
     - 13.0 s
   * - range, tt, 27 C
     - 128
     - 42.8 s
     - 31.7 s
   * - band, tt, 27 C
     - 16
     - 8.2 s
     - 5.7 s

A state at 27 C then costs about 0.27 CPU-s, of which 143 ms are Newton iterations, 25 ms the two orderings of the operating point and the AC matrix, 15 ms the AC solution and about 80 ms the rebuild of each analysis. A run also spends about 2 s reading the netlist and the models.

Transient benches
~~~~~~~~~~~~~~~~~

The transition bench takes the final value of each step from an AC point at 60 GHz of the target state at its own operating point, run in the same deck before the transient. The final output carrier is that gain times the carrier of the transient's own differential I input. The settle time runs from the midpoint of the control step to the end of the last one-period window, slid one sample at a time, whose carrier lies beyond 6 degrees or 1 dB of the final value. It is also read against the last window of the run, and the later reading is the figure, because the AC point is small-signal and sees the slow nodes already settled. A run whose output is still beyond 6 degrees or 1 dB of the AC value at its end fails. The transient ends 1 ns after the step, so a design that settles later fails the row rather than reading short. An earlier form of the bench ran to 2 ns and took the final value from its own last ten carrier periods, so an output that followed 1 - 0.9 exp(-t/10 ns) read 1.37 ns and passed.

The drive of the transition bench is 20 mV peak differential, so its gain should match the AC gain. At tt on the extracted cell, at the end of the run, it lies 0.42 degrees and 0.074 dB below the AC gain for the step to state 8, and 0.28 degrees and 0.11 dB below for the step to state 4. With 24 and 16 points a carrier period the first gap grew to 1.03 degrees and 0.14 dB and to 2.63 degrees and 0.36 dB, so most of it is integration error. The settle time moves much less, because it is read against both the AC value and the end of the run, and both transient benches now run at 24 points a period.

The table compares the benches of commit 9d8023a, at 32 points a period, with 24 and 16 points, each run once by the sign-off on the extracted netlist of that commit, six runs side by side on six cores. The limits of the CI plan are 2% of the settle time and 0.2 dB of ip1db. At 24 points every settle time lies within 1.3% and every ip1db within 0.03 dB. At 16 points the settle times moved by 2.4% to 4.6% and ip1db by 0.08 dB, so 16 points are not taken. The compression bench also no longer runs -18 dBm. A cell that is compressed by 1 dB at -15 dBm fails the row whatever lies below, and at every corner of the table the crossing lies above -13 dBm, where -18 dBm is not one of the two levels that the figure is read between.

.. list-table::
   :header-rows: 1

   * - bench
     - corner
     - 32 points
     - 24 points
     - 16 points
   * - transition
     - tt
     - 0.3098 ns
     - 0.3136 ns
     - 0.3213 ns
   * - transition
     - hbt_wcs_res_wcs
     - 0.3489 ns
     - 0.3504 ns
     - 0.3650 ns
   * - transition
     - hbt_bcs_res_bcs
     - 0.2739 ns
     - 0.2747 ns
     - 0.2806 ns
   * - compression
     - tt
     - -12.117 dBm
     - -12.143 dBm
     - -12.192 dBm
   * - compression
     - hbt_wcs_res_wcs
     - -11.655 dBm
     - -11.678 dBm
     - -11.722 dBm
   * - compression
     - hbt_bcs_res_bcs
     - -12.822 dBm
     - -12.846 dBm
     - -12.898 dBm

A transition run took 219 s at 32 points, 158 s at 24 and 60 s at 16, and a compression run 165 s, 114 s and 73 s (the last without -18 dBm), each the mean of the three runs. The stand-in tests of both benches read the Gear integration's lag at 24 points against their hand calculations, 0.23 degrees and 0.013 dB on the transition and 0.05 dB on ip1db, and hold the figures to bounds that say so.

The compression bench keeps six carrier periods of each level after six of settling and stops after the first level that it reads more than 1.02 dB under the lowest, since no later level moves the figure. A window of two periods after two agreed within 0.02 dB with the first table, but with the refined table it read ip1db 0.47 dB lower at tt and failed its own settling check at both hbt_wcs corners in the sign-off run of commit 604092d, because the gain still drifts near compression. Four periods after two read 0.17 to 0.21 dB lower than six after six at tt and the two hbt_wcs corners, at the edge of the 0.2 dB that a shorter bench may move the figure, so the bench keeps the first window and only the early stop. Those three runs of six after six took 99 to 117 s, each alone on a core of the runner with others running beside it.

The table compares the benches of commit b68da6c with those of commit d3b40ee, each run once through the project's runner on the same extracted netlist, with the CPU time of the ngspice run. The settle times changed with the final value and not with the shorter run. The bench of commit d374eb0, with the AC point and the old 2 ns run, read 0.3119 ns and 0.3489 ns, the same as the shorter run.

.. list-table::
   :header-rows: 1

   * - bench
     - corner
     - figure before
     - figure after
     - CPU before
     - CPU after
   * - transition
     - tt
     - 0.307 ns
     - 0.312 ns
     - 271 s
     - 161 s
   * - transition
     - hbt_wcs_res_wcs
     - 0.340 ns
     - 0.349 ns
     - 267 s
     - 145 s
   * - compression
     - tt
     - -11.92 dBm
     - -11.94 dBm
     - 191 s
     - 52 s
   * - compression
     - hbt_bcs_res_wcs
     - -13.53 dBm
     - -13.53 dBm
     - 188 s
     - 41 s

The compression rows of this table are of the two-period window, which the bench no longer uses.

Safe operating area
~~~~~~~~~~~~~~~~~~~

The sign-off does not check device voltages, so ilisize/soa.py does, as the command bench soa. It solves the operating point of all 256 states and compares every npn13G2 and every lv MOS of the netlist it is given with the kit's ratings. The row safe_operating_area holds the least margin over every device, quantity and state, in percent of the rating, at tt at -40, 27 and 125 C, and the row safe_operating_area_corners holds it at every corner at 27 C. The other corners at -40 and 125 C are not run. They would add eight sweeps of about 50 CPU-s and take the whole run past 60 minutes on 2 cores.

.. list-table::
   :header-rows: 1

   * - quantity
     - rating
     - source
   * - VCE of npn13G2
     - 1.6 V
     - SG13G2 Process Specification, section 3.1, NPN13G2_BVCEO target, which is also the model card's maximum
   * - VCB of npn13G2
     - 3.8 V
     - section 3.1, NPN13G2_BVCBO minimum
   * - VEB of npn13G2, reverse
     - 1.0 V
     - section 3.1, NPN13G2_BVEBO minimum
   * - collector current per emitter
     - 3 mA
     - valid range of the npn13G2 model card, below NPN13G2_ICMAX of 3.5 mA
   * - each terminal pair of an lv MOS
     - 1.2 V
     - section 1, the thin gate oxide of the 1.2 V logic

Each breakdown voltage is held at its minimum except BVCEO, which is measured with the base open. Every base in the cell is driven, and the model card states 1.6 V. Voltages are read to 1 uV, so a gate driven at the 1.2 V logic level stands at its rating, and the figure of the row is that gate's margin of about 0.06% wherever no other device comes closer.

One DC sweep of a state index solves all 256 states, and each control follows the index through a table, so each state starts from the solution of the one before. Cold operating points at -40 and 125 C go to gmin stepping and would cost about an hour of CPU at 15 corner and temperature points. The sweep walks along each phase from the top code down or from the lowest up, because a DAC turning on from code 0, a large rise of a code and, at -40 and 125 C, most changes of sign make ngspice solve the state again from scratch. On the schematic at -40 C with the rounded table, an order that changed the fewest controls between neighbours solved 218 states again, and the walk 9. On the extracted cell the sweep agreed with a cold operating point of states 0, 100, 229 and 249 within 82 nV at 27 C and 64 nV at -40 C.

The table gives single runs of ``python3 -m ilisize.soa`` with the code of commit 77c35b3 on the extracted cell and the state table of commit b57abf1, under ``taskset -c 2-7`` while other jobs used cores 0 and 1.

.. list-table::
   :header-rows: 1

   * - point
     - least margin
     - where
     - greatest quad VCE
     - CPU
   * - tt, 27 C
     - 0.06%
     - gate of I DAC bit 0, 1.1993 V
     - 1.555 V
     - 38 s
   * - tt, -40 C
     - -5.25%
     - xqi_quad_3, I at code 5, Q off
     - 1.684 V
     - 54 s
   * - tt, 125 C
     - 0.06%
     - gate of I DAC bit 0
     - 1.370 V
     - 50 s
   * - other corners, 27 C
     - 0.05 to 0.07%
     - gate of I DAC bit 0
     - 1.538 to 1.577 V
     - 32 to 40 s

The quads fail the VCE rating at -40 C, so the row stands in signoff/pending. The worst states are the low codes of one VGA with the other off, where the outputs sit near VDD and the quad emitters a VBE below their bases. The stack has not been reworked for it yet.

tests/test_soa.py holds each rating just past and just inside, the worst device and state in either order, and missing and garbled inputs. It compares the conducting quad, the input pair, a DAC switch and the keeper at code 90 on the schematic with the hand stack, and compares VCE past vce_max with ngspice's own warnings (option warn=1) and VGB past the lv model card's limit with PSP's warnings (SWSOA=1). The hv cascodes, resistors and capacitors are not rated.

Simulation runner
-----------------

The project's own simulations (the hand calculation's stack, the bench tests and the studies) go through ilisize/runner.py. Each job runs as one single-threaded ngspice process in a folder of its own, beside a copy of the kit's .spiceinit, and the pool runs as many jobs at once as there are cores that the process may use, so a run under ``taskset`` starts no more jobs than it has cores. Jobs with the same name are refused before any job starts, because they would share a folder and a result. Every failure of every job, whatever raised it, goes into one report.

A seed is written into the deck as given. A probe deck with ``.option seed`` showed that ngspice 45 skips seed 0, negative seeds and seeds from 2147483648 to 4294967295 with only a warning and runs them at seed 1, and wraps larger seeds onto smaller ones. The runner therefore refuses any seed that is not a whole number from 1 to 2147483647.

Optimiser
---------

``ilisize optimise run`` searches the sizes of least floorplan area under the rows of the specification that the states and range benches measure, phase_rms, gain_rms, peak_gain, control_range and supply_current, and core_area. Its variables and their bounds stand in sizes/vector_modulator_bounds.toml, with the study's seed, the mismatch seeds of every trial and a margin for each row. Every other size stays as committed. One variable, dac.unit_width, sets the unit of both DACs.

A trial writes its sizes into its own folder under build/optimise, takes its area from the layout generator's floorplan, and draws the layout once for the wiring estimate of the table step. It then builds its own state table at tt with the code of ``ilisize table``, the VGA sweep, the choice, the check on all 256 states and the one correction. With that table it runs the states bench on the wired schematic at the five corners, and the states and range benches at each of its eight mismatch seeds at tt. The sign-off holds phase_rms, gain_rms and control_range, the rows that the specification gives 30 samples, over those samples at tt alone, and every other row over the corners. A trial holds each row in the same way, at the worst of its seeds or of its corners, to the row's limit less its margin. A trial that the generator can't route, or whose simulation fails, keeps its floorplan area with every constraint at 1000 and its reason. Sizes that the generator can't plan at all have no area, and the trial fails with its reason.

The study runs in optuna. Each worker process runs as many trials at once as it has cores, each trial one ngspice job at a time on the project's runner, and only one trial at a time draws geometry, because new PCells go into one cache. A progress bar counts the trials. The study lives in a journal file under build/optimise unless ``--storage`` names another optuna storage, and an RDB storage keeps a heartbeat of every running trial, so that a trial of a worker that died is marked failed. Each worker seeds its sampler with the study's seed plus its index. A trial is proposed and counted under a file lock beside the journal, so the workers on one machine stop at the set count of trials between them, and a proposal that repeats the sizes of a trial already held is dropped before it runs. Workers on several machines share no such lock, and their study can overrun by one trial a worker, and is not reproducible from its seed. ``ilisize optimise report`` gives the trials to the first feasible design and the least feasible area after 25, 50, 100 and 200 trials and plots the convergence, and ``ilisize optimise write`` checks the best feasible trial again on 30 mismatch samples, its jobs on every core, and writes its sizes.

The margins come from the sizes of commit 3b20ed3. They ran once as a trial with the optimiser of commit 86763b6 at the five corners and seeds 1 to 8 (80 s on one core), once as the same trial with seeds 1 to 30 on the schematic, and once through the sign-off of commit 3b20ed3, extracted, on all 8 cores. A mismatch seed draws other values on the extracted netlist than on the schematic, because the devices are numbered apart, so only the worst of each set of runs compares. Each margin of the study is the amount by which the worse of the two 30-sample readings, schematic or sign-off, lies past the trial, and 0 where the trial read worse. The rows held over the corners compare the corners of the trial with those of the sign-off. ``ilisize optimise write`` checks the chosen trial on 30 samples, so its own margins, in the section recheck_margins of the bounds file, are only what the sign-off read worse than 30 samples on the schematic.

.. list-table::
   :header-rows: 1

   * - row
     - held over
     - trial
     - 30 samples, schematic
     - sign-off
     - margin of the study
     - margin of the check
   * - phase_rms
     - samples
     - 2.145 deg
     - 2.323 deg
     - 2.391 deg
     - 0.25 deg
     - 0.07 deg
   * - gain_rms
     - samples
     - 0.164 dB
     - 0.532 dB
     - 0.407 dB
     - 0.37 dB
     - 0
   * - control_range
     - samples
     - 29.39 dB
     - 25.99 dB
     - 31.44 dB
     - 3.4 dB
     - 0
   * - peak_gain
     - corners
     - 1.948 dB
     - 
     - 1.161 dB
     - 0.79 dB
     - 0.79 dB
   * - supply_current
     - corners
     - 10.08 mA
     - 
     - 9.68 mA
     - 0
     - 0
   * - core_area
     - 
     - 16196 um2
     - 
     - 16196 um2
     - 0
     - 0

The first studies below took their margins from the sign-off of commit f6a804b and held every row over the corners and four seeds, and their control range came from a corner.

``make optimise`` runs a study with optuna's TPE sampler and a random search with the same count and seed. The first studies ran 100 trials each with the code of commit c9eac8a, as ``make optimise OPTIMISE_TRIALS=100``, on all 8 cores of the machine with nothing else running. Both samplers drew the same first ten trials, because TPE starts from random trials of the same seed. A trial that the generator could not build counts as one of the 100.

.. list-table::
   :header-rows: 1

   * - study
     - feasible trials
     - first feasible
     - best after 25
     - best after 50
     - best after 100
     - wall time
     - CPU time
   * - TPE
     - 55
     - trial 4
     - 11609 um2
     - 11033 um2
     - 10853 um2
     - 18.8 min
     - 133 min
   * - random
     - 29
     - trial 4
     - 11609 um2
     - 11609 um2
     - 11609 um2
     - 12.1 min
     - 77 min

TPE reached a smaller feasible area and twice the feasible trials with the same count. The random study ran faster because more of its trials stopped early, in the layout generator.

The best TPE trial, 96, has 10853 um2, with input pairs of two emitters, DAC units 0.3 um long, two supply capacitors of 11.5 um and a 59.4 um reference. ``ilisize optimise write`` checked it again on 30 mismatch samples and refused it: its control range fell to 15.54 dB at seed 12, against at least 21.28 dB over the five corners and the four seeds of the study. This was the first attempt, and no sizes were written. A margin on the control range could not simply close the gap, because that trial took its least range over the corners as well, where the sizes committed then already read 21.21 dB. Each row is now held over the seeds or over the corners as the sign-off holds it, with margins from the sign-off of commit 3b20ed3, as above.

The second studies ran 200 trials each with the code of commit e125f00, ``ilisize optimise run`` with the study names and samplers of ``make optimise``, one under ``taskset -c 0-3`` and the other under ``taskset -c 4-7`` at the same time. Their trials vary the sizes of the first sizing. The CPU time is user and system time of each process with its ngspice runs, as /usr/bin/time reported it. doc/optimise_convergence.png, made by ``ilisize optimise report`` after them, plots the least feasible area of each against the trial, with the trials that the emitter constraint below removes still in.

.. list-table::
   :header-rows: 1

   * - study
     - feasible trials
     - first feasible
     - best after 25
     - best after 50
     - best after 100
     - best after 200
     - wall time, 4 cores
     - CPU time
   * - TPE
     - 153
     - trial 4
     - 13154 um2
     - 12473 um2
     - 12325 um2
     - 12037 um2
     - 66.0 min
     - 246 min
   * - random
     - 75
     - trial 4
     - 13210 um2
     - 13210 um2
     - 12802 um2
     - 11566 um2
     - 50.1 min
     - 187 min

The layout generator refused 32 TPE trials and 81 random ones. Of the random ones, 34 had DAC units whose switch strips would need more than 0.3 um of Metal1 (section Layout) and 26 a load output that too few Via2 cuts would carry, and the rest, like most of the TPE ones, a branch of VDD, VREF or VLOGIC that the router could not reach. A first start of the same studies on the sizes of commit 3b20ed3, stopped after 25 trials each, could not reach the bias divider's VDD pin with a wire three tracks wide in 19 TPE trials and 20 random ones. The first sizing now keeps the divider within the current of one via (doc/first_sizing.rst), and no trial of the second studies failed there.

TPE led at 25, 50 and 100 trials and kept twice the feasible trials, so ``make optimise`` keeps TPE for the study and the random search as its baseline. The random search ended lower, with one trial of each study's seed, and the comparison at 200 trials rests on its trials 144 and 146 alone.

Its least trial, 146 with 11566 um2, has quads of one emitter that carry 3.24 mA at full scale at the lowest rppd sheet resistance by the hand calculation, past the 3 mA of the safe-operating-area check. The benches of a trial never reach that rating, so a trial now holds the hand calculation's greatest current an emitter of the input pairs and quads as the constraint emitter_current, and ``ilisize optimise write`` holds it from the sizes of each trial of a study run before it.

The second attempt took trial 144 of the random search, 11972 um2, whose quads of one emitter carry 2.92 mA by the hand calculation. ``ilisize optimise write`` checked it again on 30 samples on the schematic and wrote its sizes, in commit ebdd1ed. A clean clone of commit a7ea50a, with those sizes, ran .ci/run on 8 cores and was stopped during the faults. Its sign-off read 3.007 mA an emitter in xqi_quad_2 at hbt_bcs_res_bcs, so safe_operating_area_corners missed by 0.23%. The hand calculation leaves out the DAC unit's mirror ratio, and it read the quads 3.0% low there, where it had read those of commit 3b20ed3 2.6% high. The transition bench at hbt_wcs_res_wcs also stopped with the 0 to 8 step still 1.11 dB from the AC gain, so the stretch row transition was not measured. Every other row was met.

For the third attempt, emitter_current keeps 5% under the rating. It removes 10 of the 75 feasible random trials and none of the 153 of TPE. The least of the rest was trial 163 of the random search, 12032 um2, and its check on 30 samples refused it when the operating point of seed 23 failed to converge. The next, trial 187 of TPE with 12037 um2, held on 30 samples, with a least control range of 29.49 dB, worst phase_rms and gain_rms of 1.87 deg and 0.44 dB, least peak_gain over the corners of -1.99 dB and greatest supply current of 6.66 mA. ``signoff sim`` of the transition bench at hbt_wcs_res_wcs and the safe-operating-area command at hbt_bcs_res_bcs on its schematic then read 0.18 ns and no device past its rating at 27 C, and its sizes were written in commit 4e57996. The least feasible areas of the random search were trial 146 with 11566 um2, past the emitter rating, trial 144 with 11972 um2, which missed in the sign-off, trial 163 with 12032 um2, refused by its check, and trial 185 with 12266 um2, which was not checked again. Trial 187 is 1.041 times the first, 1.005 times the second and 0.981 times the last.

A clean clone of commit 1fda9e7, with these sizes, failed DRC on 2 cores. The Via1 pad of each drain in the DAC hung 0.17 um above the gate contact pad of its finger, under the 0.18 um Metal1 space of M1.b, in 128 places, because the lines of the bits sit low in fingers of 1.2 um. The study's trials draw no DRC, and no committed sizes before had such short fingers. The DAC's lines now rise together until every pad clears, which made the cell 0.05 um taller, 12044 um2 against the study's 12037 um2.

Trial 187 has input pairs of four emitters and quads of three, loads 6 um wide and 2.74 um long, DAC units of 1.2 um by 0.5 um, a 53.1 um reference, six supply capacitors of 10 um, bias capacitors of 10 um, and a sign-driver pair of 5 um. Its quads carry 0.70 mA an emitter by the hand calculation.

A clean clone of commit bcd2cef, with these sizes, ran .ci/run under ``taskset -c 0,1``. Its sign-off passed DRC, LVS and extraction, and then missed sign_logic_levels, -3.25 dB at hbt_wcs_res_wcs with the logic at 1.08 V against at least -3 dB. Its peak_gain read -2.96 dB there, where the trial had read -1.99 dB on the schematic, 0.97 dB apart against the margin of 0.79 dB, and its ip1db, a stretch row, read -18.84 dBm against at least -15 dBm. The study does not hold sign_logic_levels, because that row runs at another logic level. This was the third attempt, and it failed. The committed sizes went back to those of ``ilisize size``, and ilisize:optimise stands in signoff/pending. A next attempt has to hold the logic-level row in the trial, or a peak_gain margin that covers it, and run DRC on the chosen trial before its sign-off.

The run of commit bcd2cef shared cores 0 and 1 for its first 38 minutes with the faults of an earlier clone that had not been stopped, so its wall time measures nothing, and it was stopped after its spec check.

tests/test_optimise.py runs a short study of two trials at tt and one seed in CI, one trial of the committed sizes at tt and one seed, and two worker processes with a stand-in trial on one journal file. The short study holds one seed rather than none, because every row with samples is held over the seeds and has no figure without one.

Extracted netlist
-----------------

The sign-off simulates Magic's R-C extraction, in which the wires to an npn13G2 carry no resistance. ``ilisize extract`` (``make extract``) runs ``signoff extract`` and writes build/extracted/vector_modulator_rc.spice. It holds every element of Magic's netlist and, in series at each signal terminal of each npn13G2, the resistance of the wire drawn to it. The cell's ``extracted`` key names that netlist, so every row, sample and fault of the sign-off runs on it, and every fault build but one remakes it from the layout it has just drawn. The open load resistor fails the match that ``signoff extract`` runs, so its build keeps Magic's own extraction, and LVS catches it.

The wires come from the layout generator. The RF paths of section RF wiring go in as drawn. An input's whole path lies between its port and its base. The part of an output path that all its collectors share lies between the port and a tap, and the rest between the tap and each collector. The part of a collector link up to the bridge lies between the input collector and the net, and the rest between the net and each quad emitter. A routed terminal, such as a quad base or a tail emitter, gets its landing cuts and the route that starts at it, each single Via2 or Via3 cut at 9 Ohm. Terminals on VDD and VSS get none. The sheet and cut resistances are those of section RF wiring.

A second netlist, build/extracted/vector_modulator_rlc.spice, adds the inductance of each RF path. Each straight wire gets the partial self-inductance of a bar of rectangular section, L = μ0 l / 2π (ln(2 l / (w + t)) + 1/2 + 0.2235 (w + t) / l), with its return current taken at infinity and no mutual inductance between wires. The thicknesses are those of the process specification (section 2.16), 0.49 um for Metal2 to Metal5 and 2 um for TopMetal1. signoff refuses a netlist with an inductor ("Lwire... is no kit device, resistor or capacitor"), so the sign-off runs on the first netlist. ``make inductance`` runs the states and range benches on the second at tt and at hbt_wcs_res_wcs, the corner of the least peak gain, holds each figure to its row and fails .ci/run when one misses. The row ilisize:tool:inductance in signoff/pending says so.

.. list-table::
   :header-rows: 1

   * - wire
     - net
     - resistance
     - inductance
   * - to the base of qi_quad_4 and qq_quad_4, the largest resistance
     - SIN, SQN
     - 31.6 Ohm
     - none
   * - to the base of a sign follower
     - i_sign_drive_p and the like
     - 20.7 to 21.1 Ohm
     - none
   * - to the emitter of each input device
     - i_tail, q_tail
     - 1.29 Ohm
     - none
   * - port to the base of each input device
     - INIP and the like
     - 0.689 Ohm
     - 11.5 pH
   * - output tap to the farthest collector, the largest inductance
     - OUTP, OUTN
     - 1.43 Ohm
     - 15.0 pH

The quad bases are reached over thin routes with a single cut at each layer change, so each sees the follower's output through up to 31.6 Ohm. The figures are those of ``ilisize extract`` on commit 51f216f. tests/test_extract.py holds that every element of Magic's netlist is kept with its value, compares the input feed with a hand calculation of its resistance and inductance, and compares the states bench on Magic's netlist with one emitter wire put in by ``ilisize extract`` and the same wire written into the netlist text by the test itself.

Symmetry check
--------------

The cell is symmetric by design, so a one-sided change that moves no row of the specification is still a fault. ``ilisize check symmetry`` (``make symmetry``) compares the netlist's I and Q VGAs, DACs and sign drivers device by device under the map that renames I to Q, and the P and N halves of each VGA core and each sign driver under the map that exchanges them. The sign pair compares its input with VLOGIC, so that map also exchanges SI with VLOGIC. Every device of one side must have its image on the other with the same model, the same parameters and the mapped nets on every pin. Drain and source of a MOS, and the two ends of a resistor, count either way round. It then reads the GDS and traces each RF port from its TopMetal1 label through TopVia1 to its Metal5, and compares the TopMetal1 line, the Metal5 and the TopVia1 and Via4 cut counts of P with N and of I with Q, as outlines moved or turned over. The Metal5 of the four collector links, the Metal5 that neither a port nor a capacitor holds, must be four outlines of one shape with one Via4 count. It passes on the committed sizes.

Three [[fault]] entries plant the one-sided survivors of the mutant draws of the design review in the device list, so LVS still passes, and run ``make symmetry``. tests/test_symmetry.py holds a change of size, two terminals exchanged, a device missing and an extra device, each on one side, to fail, and the same change on every side to pass.

.. list-table::
   :header-rows: 1

   * - fault
     - change
     - what the check prints
   * - sign_keeper_miswired
     - the I sign keeper of the P cascode with drain and gate exchanged
     - mi_sign_keeper_p pin g maps to q_sign_cascode_p where mq_sign_keeper_p has VREF
   * - quad_emitter_asymmetry
     - qi_quad_1 at Nx 4
     - qi_quad_1 has Nx=4 where qq_quad_1 has Nx=2
   * - input_pair_terminals_swapped
     - qq_pair_n with collector and emitter exchanged
     - qq_pair_n pin c maps to q_tail where qq_pair_p has q_collector_p

The bias divider is shared by both VGAs and has no image, so the check cannot see the survivor bias_divider_bottom, which stays in signoff/pending.

Spacing check
-------------

Every Metal2 landing of a part is wider than 0.39 um, so two landings that face each other for more than 1 um keep the 0.24 um of rule M2.e of the IHP SG13G2 Open Source Layout Rules (section 5.17), and not the 0.21 um of M2.b. In a MOS part the drain bus starts 0.24 um above the source landing and ends 0.24 um below the gate landing, and the drain block stands 0.24 um to the right of both. In an npn13G2 part the base landing ends 0.24 um below the emitter's Metal2, and the collector landing starts 0.24 um above it.

The kit's KLayout deck, which the drc check of the sign-off runs, checks each wide-line rule of a layer (M1.e, M1.f, Mn.e and Mn.f) by the separation of the layer from its own wide part. Run on two test pairs of Metal2 lines, the deck found a 0.3 um line 0.21 um from a 1 um line, but not two 1 um lines 0.21 um apart. ``ilisize check spacing`` (``make spacing``) checks those rules on Metal1 to Metal5 of the GDS with KLayout's Python module, on both kinds of pair, and prints each rule with its count, its least space and its first places. It read 84 M2.e pairs, the closest 0.210 um apart, on the layout of commit e5de5f0, and none on commit 93d0524. .ci/run fails on a miss, and the row ilisize:tool:wide_spacing of signoff/pending names the gap in the deck. tests/test_spacing.py holds pairs just under and at each space, width and run, a narrow line on either side of a wide one, the least of two spaces drawn in both orders, and a missing, a garbled and a cellless layout, which must fail.

Sign-off
--------

``signoff run signoff/vector_modulator.toml`` judges the cell on the project's own extracted netlist of section Extracted netlist. The table gives the worst figure of each row, and the figure at tt where the row has no samples, in five runs. The run of commit 2290433 is .ci/run on a clean clone on all 8 cores, with the RF paths that the router drew and Magic's netlist. The run of commit da53891 has the RF paths drawn by their own stage and Magic's netlist. The third ran the layout of commit da53891 on the netlist that ``ilisize extract`` writes, with the wire resistance at every npn13G2 terminal, before that step was committed in b89a368. The fourth is ``make signoff`` on commit 51f216f on cores 2 to 7. The three runs after the first shared the machine with other runs. The last is .ci/run on a clean clone of commit 93d0524, whose landings keep the wide-line spacing of section Spacing check, on all 8 cores. Every spec check ended OPEN, with every row met but safe_operating_area, which stands in signoff/pending.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - 2290433, routed paths, Magic's netlist
     - da53891, drawn paths, Magic's netlist
     - da53891's layout, the project's netlist
     - 51f216f, the project's netlist
     - 93d0524, the project's netlist
   * - phase_rms
     - at most 6 deg
     - 2.347, tt sample 2
     - 2.897, tt sample 10
     - 3.669, tt sample 10
     - 3.790, tt sample 10
     - 3.687, tt sample 10
   * - gain_rms
     - at most 1 dB
     - 0.401, tt sample 23
     - 0.297, tt sample 15
     - 0.317, tt sample 4
     - 0.330, tt sample 15
     - 0.332, tt sample 4
   * - peak_gain
     - at least -3 dB
     - 1.179, hbt_wcs_res_wcs
     - 2.172 at tt, 0.140 at hbt_wcs_res_wcs
     - 1.686 at tt, -0.357 at hbt_wcs_res_wcs
     - 1.683 at tt, -0.352 at hbt_wcs_res_wcs
     - 1.685 at tt, -0.350 at hbt_wcs_res_wcs
   * - control_range
     - at least 20 dB
     - 31.31, tt sample 12
     - 31.05, tt sample 3
     - 30.92, tt sample 12
     - 30.81, tt sample 12
     - 30.73, tt sample 3
   * - supply_current
     - at most 15 mA
     - 9.684, hbt_bcs_res_bcs
     - 8.547 at tt, 9.754 at hbt_bcs_res_bcs
     - 8.546 at tt, 9.752 at hbt_bcs_res_bcs
     - 8.497 at tt, 9.696 at hbt_bcs_res_bcs
     - 8.497 at tt, 9.696 at hbt_bcs_res_bcs
   * - core_area
     - at most 20000 um2
     - 16196
     - 16382
     - 16382
     - 16382
     - 16382
   * - transition (stretch)
     - at most 15 ns
     - 0.341, hbt_wcs_res_wcs
     - 0.293 at tt, 0.327 at hbt_wcs_res_wcs
     - 0.300 at tt, 0.334 at hbt_wcs_res_wcs
     - 0.308 at tt, 0.344 at hbt_wcs_res_wcs
     - 0.307 at tt, 0.343 at hbt_wcs_res_wcs
   * - ip1db (stretch)
     - at least -15 dBm
     - -13.93, hbt_bcs_res_wcs
     - -12.53 at tt, -14.03 at hbt_bcs_res_wcs
     - -11.91 at tt, -13.26 at hbt_bcs_res_wcs
     - -11.43 at tt, -12.85 at hbt_bcs_res_wcs
     - -11.43 at tt, -12.85 at hbt_bcs_res_wcs
   * - phase_rms at -40 and 125 C (stretch)
     - at most 6 deg
     - 4.116, hbt_wcs_res_wcs at 125 C
     - 4.233, hbt_wcs_res_wcs at 125 C
     - 4.583, hbt_wcs_res_wcs at 125 C
     - 4.726, hbt_wcs_res_wcs at 125 C
     - 4.722, hbt_wcs_res_wcs at 125 C
   * - band (stretch)
     - at most 6 deg
     - 2.291, hbt_wcs_res_wcs
     - 1.622 at tt, 2.331 at hbt_wcs_res_wcs
     - 2.309 at tt, 3.054 at hbt_wcs_res_wcs
     - 2.276 at tt, 3.016 at hbt_wcs_res_wcs
     - 2.271 at tt, 3.012 at hbt_wcs_res_wcs
   * - sign_logic_levels
     - at least -3 dB
     - 0.987, hbt_wcs_res_wcs
     - 1.986 at tt, -0.057 at hbt_wcs_res_wcs
     - 1.505 at tt, -0.548 at hbt_wcs_res_wcs
     - 1.507 at tt, -0.539 at hbt_wcs_res_wcs
     - 1.508 at tt, -0.538 at hbt_wcs_res_wcs
   * - safe_operating_area, in signoff/pending
     - at least 0 %
     - -4.933, tt at -40 C
     - -4.867, tt at -40 C
     - -4.903, tt at -40 C
     - -4.903, tt at -40 C
     - -4.903, tt at -40 C
   * - safe_operating_area_corners
     - at least 0 %
     - 0.062, hbt_wcs_res_wcs
     - 0.067 at tt, 0.060 at hbt_wcs_res_wcs
     - 0.067 at tt, 0.060 at hbt_wcs_res_wcs
     - 0.067 at tt, 0.060 at hbt_wcs_res_wcs
     - 0.067 at tt, 0.060 at hbt_wcs_res_wcs

The drawn RF paths cost about 1 dB of peak gain in Magic's netlist, whose outputs couple to each other with 4.34 fF against 2.28 fF and carry about 1.5 fF more to VSS. The wire resistance that Magic leaves out costs another 0.5 dB at hbt_wcs_res_wcs and adds up to 0.8 degrees to phase_rms. On the routed paths of commit f85c3c3 the same resistances would have been 20 to 25 Ohm on each input and each output, against 0.7 to 1.8 Ohm now (section RF wiring).

All eight planted faults were caught in the run of commit 93d0524. tail_shrunk read gain_rms of 1.20 to 1.64 dB, iq_sense_inverted phase_rms of 104.3 to 106.0 deg, dac_bit_weight and dac_switch_miswired a control range of 1.8 to 6.7 dB, load_resistor_open failed LVS, and the symmetry check printed its difference for each of the three one-sided faults of section Symmetry check.

``make inductance`` adds the inductance of the RF paths to the project's netlist and runs the states and range benches at tt and hbt_wcs_res_wcs, without mismatch. In the clean-clone run of commit 93d0524 it read the figures below, all met. The inductance of the input lines peaks the gain, so the least peak gain at hbt_wcs_res_wcs rises from -0.35 dB with the resistance alone to 0.51 dB.

.. list-table::
   :header-rows: 1

   * - row
     - tt
     - hbt_wcs_res_wcs
   * - phase_rms
     - 1.897 deg
     - 2.677 deg
   * - gain_rms
     - 0.136 dB
     - 0.194 dB
   * - peak_gain
     - 2.526 dB
     - 0.512 dB
   * - supply_current
     - 8.497 mA
     - 7.492 mA
   * - control_range
     - 31.49 dB
     - 31.40 dB

The run of commit 3b20ed3, the same sizes with a bias divider of 0.33 mA, read phase_rms of 2.391 deg, a control range of 31.44 dB, a peak_gain of 1.161 dB and a margin of -5.23% at tt and -40 C, and ended SIGNOFF FAIL only because the planted fault tail_shrunk could not be drawn then (section Layout). In that run the other four faults were caught. iq_sense_inverted read phase_rms of 104.0 to 106.0 deg, dac_bit_weight and dac_switch_miswired took control_range to 1.8 to 6.7 dB, and load_resistor_open failed LVS.

The first table, rounded from a·|cos θ| and a·|sin θ|, missed phase_rms in 1 of 30 samples (6.03 deg) and gave a control range of at most 12.1 dB in the run of commit 55c1161. The refined table of section State table removes the deterministic errors of each VGA, so the margins above are left for corners and mismatch, which the table never sees.

CI
--

.ci/run installs the Python environment, builds the netlist and the layout, runs the tests and the whole sign-off, then the project's own checks ``make inductance``, ``make symmetry`` and ``make spacing``, and prints signoff/pending. It must end within 60 minutes on a 2-core machine, and the plan asks for 50.

A clean clone of commit 2bdae63 ran .ci/run under ``taskset -c 0,1`` with an empty HOME, alone on the machine. It exited 0 in 63.9 min and ended SIGNOFF OPEN, with only safe_operating_area open and all eight faults caught. That is over the 60 minutes that CI allows on 2 cores and the 50 that the plan asks for. The last clean clone measured alone on 2 cores before, of commit cf219d8, took 47.7 min.

.. list-table::
   :header-rows: 1

   * - part of the run of commit 2bdae63 on 2 cores
     - wall time
   * - install
     - 35 s
   * - netlist and layout
     - 9 s
   * - tests
     - 4.9 min
   * - sign-off, of which the spec check 36.8 min and the eight faults 19.3 min
     - 56.7 min
   * - own checks, inductance and symmetry
     - 1.6 min
   * - whole run
     - 63.9 min

A poller read the CPU time of every ngspice process of the run from /proc once a second. The table gives it by bench, with the run of commit cf219d8 beside it.

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - CPU-s, 2bdae63
     - CPU-s, cf219d8
   * - states, 27 C, corners, samples and logic level
     - 40
     - 296
     - 303
   * - states, -40 and 125 C
     - 10
     - 284
     - 278
   * - range, every run at all 256 states
     - 30
     - 2264
     - 1700, 6,720 states
   * - band
     - 5
     - 42
     - 40
   * - transition
     - 5
     - 599
     - 417
   * - compression
     - 5
     - 445
     - 275
   * - safe operating area
     - 8
     - 327
     - 312
   * - fault tail_shrunk, states
     - 30
     - 208
     - 150
   * - fault iq_sense_inverted, states
     - 30
     - 249
     - 186
   * - fault dac_bit_weight, range
     - 30
     - 627
     - 587
   * - fault dac_switch_miswired, range
     - 30
     - 793
     - 687
   * - own check inductance, states and range at tt and hbt_wcs_res_wcs
     - 4
     - 165
     - 
   * - all ngspice runs of the whole run
     - 
     - 6334
     - 4962

Most of the growth lies in three places. Every range run now sweeps all 256 states, 0.295 CPU-s a state against 0.253. The transition and compression benches cost 44% and 62% more a run on the project's extracted netlist than on Magic's of commit cf219d8. The cause was not found in this run. The eight faults took 19.3 min, of which their ngspice runs make 15.6 min on 2 cores, against 16.0 and 13.4 min for the five faults of commit cf219d8. The rest holds the builds, each with its own extraction, and the three symmetry faults. The own checks took 1.6 min, and the tests grew by the RF, extraction and symmetry tests to 4.9 min. The safe-operating-area row at tt repeats the sweep at 27 C that the row of every corner already runs, about 40 CPU-s.

A clean clone of commit 93d0524 ran .ci/run on all 8 cores with an empty HOME. It exited 0 in 27.8 min and ended SIGNOFF OPEN, with only safe_operating_area open and all eight faults caught. Outside that run, on the same machine, ``ilisize check spacing`` took 0.7 s and tests/test_spacing.py 0.4 s on one core.

A clean clone of commit 2b8025e, beside a copy of shared, ran .ci/run under ``taskset -c 0,1`` with an empty HOME. It exited 0 in 55.5 min, under the 60 minutes that CI allows and over the 50 that the plan asks for, and ended as the run of commit 93d0524 did. The tests took 4.3 min, the spec check 33.5 min, the eight faults 14.9 min and the own checks 1.4 min. A second clean clone ran .ci/run on cores 2 to 7 beside it for its first 32 min and exited 0 in 31.7 min. No bench has changed since commit 2bdae63, so the CPU time of each bench was not measured again.
