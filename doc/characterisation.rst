npn13G2 characterisation
========================

The first step of ilisize finds the collector current density at which npn13G2 is fastest, so that the first sizing can place every HBT at a known current density. ``ilisize characterise``, which ``make characterise`` runs, sweeps the collector current of the kit's npn13G2 model at three sizes, two collector-emitter voltages and the five corners of the sign-off, and writes characterisation/npn13g2.csv and the plot characterisation/npn13g2.png. The table and the plot in the repository were written by ``make characterise`` with the code of commit ffd09ca, and every figure below comes from them unless it names another run.

The device
----------

npn13G2 is a subcircuit of the kit's HBT model card (SPICE-Parameter HBT-Transistor, VBIC Rev. 1.15, in the kit's ngspice models) with one VBIC transistor and a substrate network of Rsub and Csub. Its size is the emitter count Nx, from 1 to 10. Every current parameter and junction capacitance of the card scales with a power of Nx/4 from 0.7 to 1, and every resistance with a power of 4/Nx from 0.9 to 1. At Nx = 4 the card gives an emitter resistance re of 7.13 Ohm, an outer collector resistance rcx of 13 Ohm, an outer base resistance rbx of 6.93 Ohm and an inner one rbi of 22 Ohm, zero-bias capacitances cje = 8.42 fF, cjc = 1.53 fF and cjep = 3.56 fF for the extrinsic base-collector junction, and fixed overlap capacitances cbeo = 0.8 fF and cbco = 2.36 fF. Self-heating is on (selft = 1), with a thermal resistance of 3260 K/W at Nx = 4, and a probe run at tt put the thermal node of the subcircuit 41.6 K above 27 C at the fT peak of Nx = 4 at 1.2 V. The corner sections scale cje, cjc, the saturation currents, re, rcx, rbx and the transit time tf, which is 0.208 ps at typical. The card states a valid range below 3 mA of collector current an emitter.

The subcircuit's parameters le = 0.96 um and we = 0.12 um are not used by the card. The current density here is the collector current over the drawn emitter area, 0.07 um by 0.9 um an emitter, or Nx times 0.063 um2, as the SG13G2 Process Specification (Rev. 1.2, section 3.1 npn13g2) gives it and as the kit's npn13G2 PCell draws it (emitter width 0.07 um, length 0.9 um). The valid range of the model ends at 47.6 mA/um2.

What is swept
-------------

Each job is one corner, one size and one collector-emitter voltage, and sweeps 44 collector currents from 1 mA/um2 to 62 mA/um2, 24 a decade. The sizes are Nx = 1, 2 and 4 and the voltages 0.8 V and 1.2 V, so the pass runs 30 jobs. The corners are those of the sign-off limits, whose model sections the runner takes from the limits file, all at 27 C.

.. list-table::
   :header-rows: 1

   * - corner
     - HBT
     - MOS
     - RES
     - CAP
   * - tt
     - hbt_typ
     - mos_tt
     - res_typ
     - cap_typ
   * - hbt_wcs_res_wcs
     - hbt_wcs
     - mos_ss
     - res_wcs
     - cap_wcs
   * - hbt_bcs_res_bcs
     - hbt_bcs
     - mos_ff
     - res_bcs
     - cap_bcs
   * - hbt_wcs_res_bcs
     - hbt_wcs
     - mos_ss
     - res_bcs
     - cap_bcs
   * - hbt_bcs_res_wcs
     - hbt_bcs
     - mos_ff
     - res_wcs
     - cap_wcs

Only the HBT section reaches the device, so the two corners of each HBT section give the same rows, as the table shows.

The bench
---------

benches/npn_ac.sp holds the device with its emitter and substrate grounded. For each point a loop finds the bias. A current source forces the collector current and a voltage-controlled source with a gain of a million moves the base until the collector sits at the wanted voltage. The found base voltage is then put into the base source, the loop is opened and the collector is tied to an ideal voltage source, so that both ports are driven by ideal sources. At that bias the bench takes the operating point and two AC runs from 1 GHz to 2 THz, 20 points a decade, one with the base driven and one with the collector driven. The source currents give the admittances y11 and y21 from the first run and y12 and y22 from the second. Each point's biased current lies within 1e-3 of the asked current and its collector voltage within 1 mV, or the job fails.

A first form of the bench, tried at tt under build/study, held the bias through a 1 GH inductor and drove the ports through 1 F capacitors. Its slope of h21 scattered by up to 0.08 around -1 at the low frequencies, most likely from a matrix that held 1 F beside a few femtofarads, and the direct drive of the present bench has no such scatter.

The operating point gives gm, the intrinsic transconductance of the VBIC transistor. Cbe is the sum of the intrinsic base-emitter capacitance with its diffusion part, the extrinsic one and the overlap cbeo. Cbc is the sum of the intrinsic base-collector capacitance, its extrinsic part, the extrinsic junction cbep and the overlap cbco. The collector-substrate capacitance is left out, since the collector is shorted in the AC runs.

Extraction
----------

ilisize/rf.py reads fT from the short-circuit current gain h21 = y21 / y11 and fmax from Mason's unilateral gain U = \|y21 - y12\|² / 4(Re y11 Re y22 - Re y12 Re y21). The slope of \|h21\| against frequency, both on log scales, is taken at every frequency of the run. Points whose slope lies within 0.02 of -1, that is 20 ± 0.4 dB a decade, form the 20 dB per decade region, and fT is f \|h21\| at the point of that region whose slope is nearest -1. fmax is read the same way from the square root of U, which falls 20 dB a decade where U does. A point whose gain has no such region fails its job.

Both readings are extrapolations, as in the measurement condition A.s of the process specification, which extrapolates from 40 GHz. In the table fT is read between 2.8 and 40 GHz and fmax between 5 and 50 GHz.

On a synthetic single-pole h21 the reading lies within 0.001% of the true fT. A second pole bends h21 on both sides of the region, and the point nearest -1 lies between the two poles. With the second pole at fT the reading falls 0.3% under fT at a current gain of 300 and 2.0% under at 50, and with the pole at fT/2 it falls 3.9% under at 50. \|h21\| itself reaches 1 at 0.75 fT and 0.59 fT there, so the figure is the extrapolated fT and not the frequency where the current gain ends. A gain whose slope is -1.01 everywhere is read, and one at -1.03 or -0.97 is refused.

Results
-------

The table gives the current density of the greatest fT and of the greatest fmax of each sweep, and the peak figures at 1.2 V. Each density is a point of the sweep, so it is known to a step of 10% (one 24th of a decade).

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
   * - hbt_wcs_res_wcs
     - 1
     - 34.8, 42.2
     - 28.7, 38.3
     - 295, 362
   * - hbt_wcs_res_wcs
     - 2
     - 34.8, 42.2
     - 28.7, 38.3
     - 295, 362
   * - hbt_wcs_res_wcs
     - 4
     - 34.8, 42.2
     - 28.7, 38.3
     - 295, 361
   * - hbt_bcs_res_bcs
     - 1
     - 42.2, 42.2
     - 38.3, 46.4
     - 428, 598
   * - hbt_bcs_res_bcs
     - 2
     - 38.3, 42.2
     - 34.8, 42.2
     - 428, 595
   * - hbt_bcs_res_bcs
     - 4
     - 38.3, 42.2
     - 34.8, 42.2
     - 428, 591
   * - hbt_wcs_res_bcs
     - 1
     - 34.8, 42.2
     - 28.7, 38.3
     - 295, 362
   * - hbt_wcs_res_bcs
     - 2
     - 34.8, 42.2
     - 28.7, 38.3
     - 295, 362
   * - hbt_wcs_res_bcs
     - 4
     - 34.8, 42.2
     - 28.7, 38.3
     - 295, 361
   * - hbt_bcs_res_wcs
     - 1
     - 42.2, 42.2
     - 38.3, 46.4
     - 428, 598
   * - hbt_bcs_res_wcs
     - 2
     - 38.3, 42.2
     - 34.8, 42.2
     - 428, 595
   * - hbt_bcs_res_wcs
     - 4
     - 38.3, 42.2
     - 34.8, 42.2
     - 428, 591

fT peaks at 42.2 mA/um2 at 1.2 V at every corner and size, 2.66 mA an emitter. That is close to the end of the model's valid range at 47.6 mA/um2, so the fall of fT and fmax past their peaks lies mostly outside it. The size moves no peak by more than one step, because the card scales currents and capacitances with Nx together. At 0.8 V the fT peak comes up to two steps lower and 3 to 6% smaller, and the fmax peak two or three steps lower and 7 to 9% smaller. At tt, Nx = 4 and 1.2 V the peaks of 353 GHz and 456 GHz agree with the typical targets of 350 GHz and 450 GHz of the process specification (section 3.1, at 4 x (0.07 x 0.9) um2 and VCE = 1.2 V).

.. image:: ../characterisation/npn13g2.png
   :alt: fT and fmax against collector current density at the five corners, for Nx = 1, 2 and 4 at 0.8 V and 1.2 V

Solid lines are at 1.2 V and dashed ones at 0.8 V. The dotted line marks 3 mA an emitter. The lines of the three sizes lie on top of each other.

Hand calculation
~~~~~~~~~~~~~~~~

At tt, Nx = 4 and 1.2 V, at 1.96 mA/um2, the operating point gives gm = 17.7 mS, Cbe = 15.1 fF and Cbc = 7.14 fF, so fT = gm / 2π(Cbe + Cbc) = 126.9 GHz, against 114.4 GHz from h21. With rbx over the extrinsic and intrinsic base-collector capacitance and the inner base resistance 1/gx = 18.1 Ohm over the intrinsic one, rb·Cbc comes to 59.1 fs and fmax = sqrt(fT / 8π rb·Cbc) = 277.5 GHz, against 243.3 GHz from U. The test of the reduced sweep holds the simulated fT between 0.85 and 1 of the hand figure and fmax between 0.8 and 1 of it.

The simple fT formula leaves out the charging of Cbc through re and the collector resistance, and that gap grows with current. At the fT peak at 42.2 mA/um2 the formula gives 521 GHz against 353 GHz from h21. The difference of the two delays, 0.146 ps, is close to Cbc(re + rcx) = 7.47 fF x 20.1 Ohm = 0.150 ps, so the hand calculation is taken at the low current where it holds.

Runs and timing
---------------

The 30 jobs run side by side through the runner's single-job call, one single-threaded ngspice a folder under build/runs/characterise/, with a progress bar on the standard error. ``ilisize characterise`` keeps its own pool because the runner's pool reports only when all jobs are done. A failed run, a missing or garbled data file, a point off its bias or a gain without a 20 dB per decade region fails its job, every failure is reported together, and then no table or plot is written. The limits are counts: 44 points a job and 67 frequencies a run.

``ilisize characterise --timing`` runs the same 30 jobs first on 1 worker and then on all the cores that the process may use, checks that both give the same rows, and prints both wall times. The three runs below were made with the code of commit ffd09ca under ``taskset -c 2-7``, so all cores means 6 there. Another engineer's simulations ran on the same machine at the time, with two ngspice processes among cores 2 to 7 during each run, which accounts for most of the spread and for ratios below 6. Each run gave the 1,320 rows of the committed table.

.. list-table::
   :header-rows: 1

   * - run
     - jobs
     - 1 worker
     - 6 workers
     - ratio
   * - 1
     - 30
     - 15.7 s
     - 4.5 s
     - 3.50
   * - 2
     - 30
     - 17.7 s
     - 4.3 s
     - 4.10
   * - 3
     - 30
     - 16.3 s
     - 3.8 s
     - 4.30

CI runs a reduced sweep as a test, tt and Nx = 4 at both voltages, two jobs that took 2.3 s with the plot on this machine. It compares its rows with those of the committed table for the same corner and size.

Tests
-----

.. list-table::
   :header-rows: 1

   * - test in tests/test_characterise.py
     - what it shows
   * - single pole, second pole, slope just inside and past the region
     - fT within 1% on a single pole, the stated shortfall with a second pole, and the slope tolerance at -1.01, -1.03, -0.97 and -2
   * - unilateral gain and fmax on known two-ports
     - U of a unilateral two-port against its hand value, U unchanged by a lossless feedback capacitor, fmax of a gain falling from 500 GHz
   * - peak picker
     - the greater of two unequal points in either order, a figure that is not a number refused, a peak at either end of a sweep refused
   * - reduced sweep against hand calculations
     - fT and fmax at 1.96 mA/um2 against the formulas above, and the peaks at tt against the process specification
   * - committed table
     - every corner, size and voltage with 44 points, the generator comment, and the same rows as the reduced sweep
   * - bias tolerance
     - a collector current 5e-4 off its point is read and one 2e-3 off fails
   * - missing kit model file, failing ngspice run, garbled and truncated output
     - each gives an error naming its cause, and no table is written
