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

First sizes
-----------

The first sizes come from the hand calculation below, which ilisize/hand.py carries out from the sizes. The kit values are the typical rppd sheet resistance of 260 Ohm per square with 35e-6 Ohm m at each head, and the npn13G2 model's re = 7.13 Ohm and rb = 28.9 Ohm at Nx = 4 and a forward gain of about 253.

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

The degeneration also makes the gain grow more slowly than the current. Code 90 gives 0.83 of the transconductance of code 127, not 0.71, so the 45 degree states of a table rounded from a·cos θ and a·sin θ come out about 1.3 dB above the 0 degree states. The refined table of a later step removes this deterministic error.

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

Layout
------

``ilisize layout`` places the kit's own PCells, cached per size under build/devices/, and wires them with gdstk. The I and Q halves are mirror images about the output, with the quads in two rows whose collectors face the OUTP and OUTN tracks and the load resistors between them. Each DAC is a common-centroid array of its 127 unit sources of 2 um, five rows deep, in which every bit is point-symmetric about the centre, with a dummy at each row end. Each switch is one PCell with one finger a unit.

Every wire that carries a large DC current is sized from the current limits of the kit's technology LEF, which states no temperature, so the layout takes them as the limits at 125 C. The currents are the hand values at the res bcs corner with 10% margin. The switch fingers stay one unit wide because a wider finger would carry more current than the 0.16 um Metal1 strips of the kit PCell take.

Benches
-------

All benches drive the cell as the measurement conditions of the specification say, with ideal sources and the 50 Ohm and 20 fF loads behind DC blocks.

.. list-table::
   :header-rows: 1

   * - bench
     - what it runs
     - figures
   * - benches/states.sp
     - one operating point and one AC point at 60 GHz a state, amplitude code by amplitude code, stopping after the first code that misses the phase_rms or gain_rms limit
     - phase_rms_deg, gain_rms_db, peak_gain_db, control_range_db, supply_ma
   * - benches/band.sp
     - the 16 phase states of code 0 at 57, 60, 63 and 66 GHz
     - phase_rms_max_deg
   * - benches/transition.sp
     - transients at 60 GHz across the control steps from state 0 to 8 and 0 to 4
     - settle_ns
   * - benches/compression.sp
     - transients of state 0 at eleven drive levels from -40 to -5 dBm
     - ip1db_dbm
   * - benches/stack.sp
     - the operating point of the 45 degree state at full scale, for the hand calculation
     - node voltages and supply current

No state after the first code that misses a limit counts towards the control range, so the states bench stops there. The supply figure is the largest current of the states it runs. Those always include the 16 states of code 0, and every other state has DAC codes no larger at its phase (tests/test_table.py checks this of the table), so no state that it leaves out draws more.

Three solver settings keep the extracted cell inside the time of CI. KLU gave the same gains to nine digits as the default solver, in a tenth of the time. A nodeset on VREF, VB and VLOGIC starts each operating point with the DAC sources on, where the default guess of 0 V left the nodes between the open switches and the sources floating and sent ngspice into gmin stepping. The states and band benches also tighten reltol to 1e-4, without which some operating points at 125 C failed outright. On the extracted cell at tt, one states run took 62 s, where an earlier form of the bench without the nodeset, which also swept all 256 states in a dc sweep for the supply current, took 586 s (both runs on the same extracted netlist through the project's runner).

Sign-off
--------

``signoff run signoff/vector_modulator.toml`` judges the cell. The table below gives the worst figure of each row from the run of .ci/run on a clean clone of commit 55c1161, with an empty HOME on 8 cores, whose last line was SIGNOFF OPEN.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst
     - where
     - status
   * - phase_rms
     - at most 6 deg
     - 6.03 deg
     - tt sample 20
     - missed in 1 of 30 samples
   * - gain_rms
     - at most 1 dB
     - 0.72 dB
     - tt sample 30
     - met
   * - peak_gain
     - at least -3 dB
     - 1.68 dB
     - hbt_wcs_res_wcs
     - met
   * - control_range
     - at least 20 dB
     - 0 dB
     - tt sample 20
     - missed, at most 12.1 dB
   * - supply_current
     - at most 15 mA
     - 11.0 mA
     - hbt_bcs_res_bcs
     - met
   * - core_area
     - at most 20000 um2
     - 16175 um2
     - drawn cell
     - met
   * - sign_logic_levels
     - at least -3 dB
     - 1.51 dB
     - hbt_wcs_res_wcs, logic at 1.08 V
     - met
   * - transition (stretch)
     - at most 15 ns
     - 0.34 ns
     - hbt_wcs_res_wcs
     - met
   * - ip1db (stretch)
     - at least -15 dBm
     - -13.5 dBm
     - hbt_bcs_res_wcs
     - met
   * - phase_rms at -40 and 125 C (stretch)
     - at most 6 deg
     - 7.40 deg
     - hbt_wcs_res_bcs at -40 C
     - missed at 4 of 10 points
   * - band (stretch)
     - at most 6 deg
     - 6.19 deg
     - hbt_wcs_res_bcs
     - missed at 1 of 5 corners

The transient benches use Gear integration. In the run of commit afa406d, with the trapezoidal rule, the transition bench stopped with a time step too small at hbt_bcs_res_bcs and measured nothing there.

DRC, LVS and extraction pass. The faults tail_shrunk and load_resistor_open are caught. The fault iq_sense_inverted cannot show a catch while phase_rms misses on the clean design, so it stands in signoff/pending with that row. The sign-off prints the misses of stretch rows as notes and refuses a pending row for them, so they are listed here and not in signoff/pending.

The misses all come from the state table, which is still the first one rounded from a·|cos θ| and a·|sin θ|. The degeneration of each VGA makes its gain grow more slowly than its current, so the 22.5 and 67.5 degree states lean towards their smaller component, and at low amplitude codes the phase of each VGA moves with its current. Both errors are deterministic, and the refined table of the step table is meant to remove them.

CI
--

.ci/run installs the Python environment, builds the netlist and the layout, runs the tests and runs the whole sign-off, then prints signoff/pending. The times below come from the run on a clean clone of commit 55c1161 on an 8-core machine.

.. list-table::
   :header-rows: 1

   * - part
     - time
   * - install
     - 27 s
   * - netlist and layout
     - 10 s
   * - tests
     - 18 s
   * - sign-off, DRC, LVS and extraction
     - 29 s
   * - sign-off, benches at 5 corners, 30 samples and the stretch rows
     - 17.0 min
   * - sign-off, three planted faults
     - 3.9 min
   * - whole run
     - 21.8 min
