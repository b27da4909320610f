First sizing
============

sizes/vector_modulator.toml is the output of ``ilisize size``, as it was from commit 3b20ed3. The optimiser's studies varied these sizes, and no optimised sizes have signed off yet (design document, section Optimiser). It replaced the sizes of the hand calculation in the design document (section First sizes), from which it differs in the geometry of nine rppd resistors.

``ilisize size`` (ilisize/size.py) computes the sizes from characterisation/npn13g2.csv and the locked limits and writes them in the form of sizes/vector_modulator.toml, with a first line that names the command. ``make size`` runs it, and no other target depends on it. It writes nothing when the table has a missing column, no rows or no rows of a corner of the limits, or when any check below misses, and it then names each miss. The figures in this section come from ``ilisize size --out build/size/vector_modulator.toml`` with the code of commit f7ccde1.

The equations use three kinds of value. Kit values are read from the kit's model files (npn13G2 card, corner sections and mismatch libraries) and from the SG13G2 Process Specification, and tests/test_size.py holds each one against the kit's files. Characterisation values are gm, Cbe, Cbc and VBE of npn13G2, interpolated in the logarithm of the collector current and linearly between 0.8 V and 1.2 V. The DAC unit values come from benches/dac_unit.sp, which biases one 2 um by 0.5 um source and its 2 um by 0.13 um switch from a diode of four units at 25 uA/um, with the tail held at 0.71 V.

.. list-table::
   :header-rows: 1

   * - MOS section
     - gate voltage
     - unit over its share of the diode current
     - gm/Id
     - VDSAT
     - switch drop
     - fall of current over rise of length
   * - tt
     - 0.5641 V
     - 0.981
     - 6.75 /V
     - 0.252 V
     - 0.212 V
     - 0.44
   * - ss
     - 0.6172 V
     - 0.954
     - 6.68 /V
     - 0.251 V
     - 0.252 V
     - 0.41
   * - ff
     - 0.5131 V
     - 1.008
     - 6.80 /V
     - 0.251 V
     - 0.169 V
     - 0.49

Design choices
--------------

Some sizes trade one figure against another, and the equations cannot set them alone. The sizing takes each at the value below.

.. list-table::
   :header-rows: 1

   * - choice
     - value
     - reason
   * - share of the supply_current limit for the supply equation
     - 75%
     - The rest covers the refined table, the reference mismatch and the error of the supply equation. It is about the share of the hand sizes, 11.1 mA of 15 mA.
   * - DAC unit density and length
     - 25 uA/um at 0.5 um
     - The source's VDSAT of 0.25 V and the switch drop of 0.21 V fit under the 0.74 V tail with 0.18 V to spare at the worst corner. A longer unit matches better and costs area, which the optimiser trades.
   * - reference diode and sign-driver tail
     - 4 and 2 units
     - The diode's mismatch moves both DACs alike, so it moves neither phase_rms nor gain_rms.
   * - output wiring in the gain check
     - 37 fF on each output
     - the wiring of the first estimate
   * - share of phase_rms and gain_rms for quantisation, and for DAC mismatch at 3 sigma
     - a quarter each
     - The rest is for the table and the HBT mismatch.
   * - VLOGIC
     - 0.9 V
     - threshold of the sign driver (section Circuit)
   * - sign swing
     - 0.4 V
     - The off quad device then carries under 1e-4 of the current at 125 C.
   * - follower current
     - ten times the base current of the quads it drives
     - Its VBE then moves by under 2.5 mV between states.
   * - sag of VB under the base current of the largest state
     - 20 mV
     - under a tenth of the DAC source's headroom
   * - loss of a 50 Ohm source to the base resistors
     - 0.2 dB
     - The resistors are 2.15 kOhm or more.
   * - impedance of VDD and of the bias nodes at 60 GHz
     - 1 Ohm, and a hundredth of a base resistor
     - VDD sits at under 3% of the 35 Ohm that each output sees, and the bias nodes isolate the inputs from each other.
   * - sign-driver pair, cascodes and followers, DAC switch length, keepers
     - as in section Circuit
     - set on the schematic there

Equations
---------

**DAC width.** A vector of a fraction a of full scale, rounded to a grid of 2^N - 1 codes a side, has an RMS phase error of 1/(sqrt(12) a (2^N - 1)) rad and an RMS gain error of 8.686 times that in dB. The width is the least N that keeps both under a quarter of the phase_rms and gain_rms limits at the bottom of the control range, a = 10^(-20/20). That gives N = 7, with 1.30 deg and 0.197 dB at code 13, the low code of the equations below.

**Unit current.** I_u = m (VDD - VGS) / R_ref x W_u / W_diode, where m is the unit over its share of the diode current. Every current that the reference sets rises at a corner by (VDD - VGS) m / R_ref over its value at tt, most at hbt_bcs_res_bcs, by 1.164.

**Supply current.** I_VDD = 2 c45 I_u + I_ref + I_divider + 2 I_sign + 2 (V_high + V_low) / R_pulldown + 2 I_keeper, with both DACs at c45 = round((2^N - 1) cos 45 deg) = 90, the code of the 45 degree states, which draw the most. The unit width is the one that puts the greatest I_VDD over the corners at the share of the limit, rounded to 0.1 um. It is 2.0 um, so I_u = 49.0 uA and the full scale is 6.22 mA at tt.

**Input pair.** Nx is the least count for which gm re = (I_fs / 2) / VT x 7.13 Ohm x 4 / Nx is at most 1 at tt, and for which the current at the greatest rise stays under the least density of peak fT in the table, 34.8 mA/um2, and under 3 mA an emitter. More emitters raise the gain only as far as re falls, and add input capacitance that the ideal drive of the benches does not see. Nx = 4.

**Quad.** Nx is the least count that meets the same density and current limits, since each emitter added only loads the outputs. Nx = 2, at 28.7 mA/um2 at hbt_bcs_res_bcs.

**Follower and quad bases.** The follower carries ten times the base current of the two conducting quads, I_fs / beta with beta = (IS / IBEI) exp(VBE / VT (1/NF - 1/NEI)) from the card, about 1100. Its pull-down is (VDD - VBE_f) / I_f, and the conducting quad's base sits at VDD - VBE_f, 2.53 V.

**Load.** The output at the largest state stays dV above the conducting quad's base, so R_L = (VBE_f - dV) / (c45 I_u). dV is the rise of the quad's base up to 125 C, -dVBE/dT x 98 K with dVBE/dT = (VBE - EA) / T - XIS k/q = -1.14 mV/K from the card, and 50 mV to spare, 0.16 V in all. R_L is 137.9 Ohm. Its width carries c45 I_u at the greatest rise at the 1.2 mA/um of rppd (SG13G2 Process Specification, section 2.8), rounded up to 0.5 um, 4.5 um.

**Bias.** VB sits at the input pair's collectors at full scale, VDD - VBE_f - VBE_quad, so the DAC keeps all the voltage below the input bases. The divider's Thevenin resistance is the 20 mV of sag over the base current of both pairs at c45, and its current (VDD - VB) VB / (VDD R_th) is 0.33 mA. The divider draws no more than 0.97 of the 0.4 mA that the router lands with one via and a wire one track wide, over the layout's margin of 1.1 and the rise of its current at the lowest rppd sheet resistance, which is 0.317 mA at tt. Its VDD branch then needs no path three tracks wide into the bias block, which the router failed to find for 19 of the first 25 trials of a study of sizes with a 0.33 mA divider. The sag is then 21 mV. The base resistors are 50 Ohm / (10^(0.2/20) - 1) = 2.15 kOhm or more.

**Reference and sign driver.** R_ref = (VDD - VGS) / (4 x 25 uA/um x W_u), 13.7 kOhm. The sign-driver load is 0.4 V over the sign tail's two units, 4.0 kOhm.

**Decoupling.** VDD needs 1 / (2 pi x 60 GHz x 1 Ohm) = 2.65 pF, five squares of cap_cmim 20 um a side at 1.5 fF/um2 and 40 aF/um of edge (SG13G2 Process Specification, section 2.12). VREF, VB and VLOGIC each need 100 / (2 pi x 60 GHz x 2.15 kOhm) = 0.124 pF, a square 10 um a side.

**Gain at 60 GHz.** Every npn13G2 of both VGAs is a hybrid-pi. gm, the base-emitter capacitance and the base-collector capacitance come from the table at the device's current and collector-emitter voltage, with the card's overlap capacitances cbeo and cbco moved to the outer terminals. re is 7.13 Ohm x 4/Nx and rb = rbx + rbi is 28.9 Ohm x (4/Nx)^0.95, each times its corner factor, and the collector-substrate junction cjcp sits in series with the subcircuit's substrate network. A device that carries no current keeps only its junctions. The network is solved with the I VGA at a code and the Q DAC at zero, each output loaded by R_L, 50 Ohm and 20 fF as in the benches. At low frequency it reduces to Gm = gm / (1 + gm (re + rb/(beta + 1))) for each input device. At full scale at tt the table gives gm = 93.0 mS, where I/VT would give 120 mS, so gm re = 0.66 and Gm = 55.8 mS. The check holds the least gain over the corners, with the wiring above and less 3 sigma of its spread, against the peak_gain limit.

**Stack.** Each VBE is the table's at the device's current. The output is VDD less R_L times half of both tails, the quad's collectors VBE_quad below its base, and the tails VBE_pair below VB less the sag. The DAC's drain sits a switch drop, in proportion to the unit current, below the tail. The checks hold, at every corner, the quad's collector-base voltage at the largest state with its base raised by dV, the collector-emitter voltage of the quads and input pairs at code 0 and at full scale against the 1.6 V of the card, the DAC source's drain at least 0.1 V above its VDSAT, the tail at code 0 under the 1.2 V of the thin oxide (SG13G2 Process Specification, section 1), the densities of the input pair and quad, and the off fraction of the quad.

**Matching.** The kit gives every npn13G2 instance an area factor of 10% one sigma, whatever its Nx, and the area factor scales every current and capacitance and divides every resistance. A device of area a at current I is therefore a times the drawn device at I/a, and the two input devices share the tail in proportion to their areas. A sg13_lv_nmos instance of W by L in saturation spreads by sqrt((gm/Id x 3.9 mV um)^2 / WL + (0.5% um)^2 / WL + (4 nm / W)^2 + (s 2 nm / L)^2), where s is the fall of current over rise of length. A DAC bit is one instance of 2^b units, so a code spreads by the bits' spreads added by their currents. The reference spreads by its diode against the sources and its resistor, and both DACs share it. An rppd body spreads by sqrt((1.5% um)^2 / WL + (0.01 um^1.5 / sqrt(L) / W)^2 + (0.01 um^1.5 / sqrt(W) / L)^2). Each source is moved by one sigma either way in the network, and the parts add in quadrature.

The I and Q VGAs differ by their own input pairs, DACs and quads, each quad by what it does to its own VGA less what it does to the other, with which it shares the outputs. The reference and the loads move both alike. A difference of dg neper and dphi rad moves state k at angle t by dphi sin^2 t + dg sin t cos t in phase and by dg (sin^2 t - 1/2) - dphi sin t cos t in level about the mean. Over the 16 phase states the RMS phase error is then sqrt(3/8 dphi^2 + 1/8 dg^2) and the RMS gain error sqrt((dg^2 + dphi^2) / 8).

Predicted against simulated
---------------------------

benches/vga_gain.sp runs one operating point and one AC point at 60 GHz with the I DAC at full scale and at code 13 and the Q DAC at zero. The table gives the network's gain against that bench, run once through the project's runner at each corner on the netlist that ``ilisize netlist`` wrote from the first sizes, with the code of commit f7ccde1. tests/test_size.py holds the gain at tt within 1 dB and 10 deg for the first sizes and for those of the hand calculation, so a factor of 2 (6 dB) fails.

.. list-table::
   :header-rows: 1

   * - corner
     - full scale, predicted
     - full scale, simulated
     - code 13, predicted
     - code 13, simulated
   * - tt
     - 4.47 dB, -69.7 deg
     - 4.57 dB, -68.5 deg
     - -11.39 dB, -100.5 deg
     - -11.11 dB, -101.1 deg
   * - hbt_wcs_res_wcs
     - 2.70 dB, -80.2 deg
     - 2.89 dB, -79.3 deg
     - -13.61 dB, -117.0 deg
     - -13.13 dB, -117.8 deg
   * - hbt_bcs_res_bcs
     - 6.33 dB, -60.0 deg
     - 6.34 dB, -58.5 deg
     - -9.30 dB, -84.2 deg
     - -9.22 dB, -84.8 deg
   * - hbt_wcs_res_bcs
     - 3.19 dB, -78.6 deg
     - 3.31 dB, -77.3 deg
     - -11.88 dB, -109.4 deg
     - -11.63 dB, -110.8 deg
   * - hbt_bcs_res_wcs
     - 5.71 dB, -61.2 deg
     - 5.81 dB, -60.0 deg
     - -10.91 dB, -91.3 deg
     - -10.59 dB, -91.2 deg

The network reads at most 0.2 dB low at full scale and 0.5 dB low at code 13. On the hand sizes at tt it gives 4.29 dB and -68.8 deg against 4.40 dB and -67.4 deg simulated. The supply equation gives 11.29 mA at hbt_bcs_res_bcs against 11.23 mA from benches/stack.sp on the same netlist.

The spread of one VGA was compared with 30 mismatch samples at tt, seeds 1 to 30, of the same bench on the same netlist, with the code of commit f7ccde1. tests/test_size.py runs the same samples and holds each predicted spread within a factor of 1.6 of the sampled one, since 30 samples know a spread to about 13%. The samples cost 12 to 15 CPU-s. The parts were also checked in three further runs of the same 30 seeds, each with the mismatch sections of only one model library, in a study under build/study/size through the project's runner.

.. list-table::
   :header-rows: 1

   * - figure
     - predicted
     - 30 samples
     - HBT parts, predicted and sampled
     - MOS parts, predicted and sampled
   * - gain at full scale
     - 0.318 dB
     - 0.344 dB
     - 0.312 dB, 0.348 dB
     - 0.061 dB, 0.045 dB
   * - phase at full scale
     - 0.80 deg
     - 0.83 deg
     - 0.80 deg, 0.67 deg
     - 0.02 deg, 0.04 deg
   * - gain at code 13
     - 0.183 dB
     - 0.134 dB
     - 0.095 dB, 0.096 dB
     - 0.154 dB, 0.122 dB
   * - phase at code 13
     - 1.94 deg
     - 1.90 deg
     - 1.88 deg, 1.86 deg
     - 0.49 deg, 0.40 deg

The input pair's area sets the spread at full scale through re (0.31 dB) and at code 13 through its capacitances (1.71 deg). The DAC and the reference set most of the gain spread at code 13, and there the prediction reads about 25% high. The rppd parts, 0.013 dB and 0.026 dB, match the runs with only the resistor mismatch, 0.011 dB and 0.022 dB. At code 13 the phase of one VGA spreads by about 1.9 deg, and the expected RMS phase error of a sample from the mismatch of the two VGAs at code 13 is 1.58 deg, against 1.30 deg of quantisation.

Checks
------

The table gives the least margin of each check of the first sizes over the five corners.

.. list-table::
   :header-rows: 1

   * - check
     - worst value
     - where
     - limit
   * - peak gain, with 37 fF of wiring, less 3 sigma
     - -0.50 dB
     - hbt_wcs_res_wcs
     - at least -3 dB
   * - supply current, both DACs at code 90
     - 11.29 mA
     - hbt_bcs_res_bcs
     - at most 15 mA
   * - quad collector-base at the largest state, base raised by 0.16 V
     - 0.012 V
     - hbt_bcs_res_bcs
     - at least 0 V
   * - quad collector-emitter at code 0
     - 1.42 V
     - hbt_wcs_res_bcs
     - at most 1.6 V
   * - input pair collector-base at full scale
     - -0.011 V
     - hbt_wcs_res_bcs
     - at least -0.1 V
   * - DAC source drain above VDSAT at full scale
     - 0.18 V
     - hbt_wcs_res_bcs
     - at least 0.1 V
   * - tail at code 0
     - 1.02 V
     - hbt_bcs_res_bcs
     - at most 1.2 V
   * - quad current density at full scale
     - 28.7 mA/um2
     - hbt_bcs_res_bcs
     - at most 34.8 mA/um2
   * - off quad device at 125 C
     - 6.1e-5
     - hbt_wcs_res_bcs
     - at most 1e-4
   * - DAC mismatch at code 13, 3 sigma
     - 0.96 deg, 0.125 dB
     - tt
     - at most 1.5 deg, 0.25 dB
   * - expected mismatch of the two VGAs at code 13
     - 1.58 deg, 0.144 dB
     - tt
     - at most 6 deg, 1 dB
   * - decoupling and DAC gates alone
     - 2558 um2
     - cell
     - at most 20000 um2

The equations work at 27 C only, since the characterisation does. The clearance of the quads at 125 C is an estimate from the card's temperature exponents, and the safe-operating-area check covers temperature. The table starts at 1 mA/um2, so a design whose code 13 would lie below it is refused rather than sized. A supply_current limit of 6 mA is one such case.
