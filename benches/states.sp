states bench of vector_modulator

xdut vdd 0 inip inin inqp inqn outp outn si sq di6 di5 di4 di3 di2 di1 di0 dq6 dq5 dq4 dq3 dq2 dq1 dq0 vector_modulator

* supply
vdd vdd 0 {vdd}

* drive, Q leading I by 90 degrees, AC coupled
vinip drive_ip 0 dc 0 ac 0.5 0
vinin drive_in 0 dc 0 ac 0.5 180
vinqp drive_qp 0 dc 0 ac 0.5 90
vinqn drive_qn 0 dc 0 ac 0.5 -90
cinip drive_ip inip 1u
cinin drive_in inin 1u
cinqp drive_qp inqp 1u
cinqn drive_qn inqn 1u

* load behind a DC block
coutp outp load_p 1u
coutn outn load_n 1u
rloadp load_p 0 50
rloadn load_n 0 50
cloadp load_p 0 20f
cloadn load_n 0 20f

* control, at the 1.2 V logic level unless a row sets logic_high
.param logic_high = 1.2
.csparam logic = {logic_high}
vsi si 0 dc 0
vsq sq 0 dc 0
vdi6 di6 0 dc 0
vdi5 di5 0 dc 0
vdi4 di4 0 dc 0
vdi3 di3 0 dc 0
vdi2 di2 0 dc 0
vdi1 di1 0 dc 0
vdi0 di0 0 dc 0
vdq6 dq6 0 dc 0
vdq5 dq5 0 dc 0
vdq4 dq4 0 dc 0
vdq3 dq3 0 dc 0
vdq2 dq2 0 dc 0
vdq1 dq1 0 dc 0
vdq0 dq0 0 dc 0

* The limits of the rows phase_rms and gain_rms. The deck uses them only to stop after the
* first amplitude code that misses one, since no later code counts towards the control range.
* The post script reads the limits file itself and refuses a run that stopped at a code that
* meets both.
.param phase_limit_deg = 6
.param gain_limit_db = 1
.csparam phase_limit = {phase_limit_deg}
.csparam gain_limit = {gain_limit_db}

* A first guess at the bias nodes. From the default guess of 0 V every DAC source starts off,
* the nodes between the open switches and the sources float, the matrix is singular and ngspice
* falls back to gmin stepping, which took ten times the iterations of a state on the extracted
* cell. A nodeset only starts the search; the operating point is the circuit's own.
.nodeset v(xdut.vref)=0.57 v(xdut.vb)=1.57 v(xdut.vlogic)=0.88

* The ac analysis keeps the operating point that it solves first, and the supply current is
* read from it, so each state costs one operating point.
.option keepopinfo

* KLU gave the same gains and currents to nine digits as the default solver on the extracted
* cell, in a tenth of the time. With the default reltol the operating point of some states
* failed outright at 125 C and in some mismatch samples; 1e-4 converged at all the points tried.
.option klu reltol=1e-4

.control
.include ../cells/vector_modulator_states.inc
* The first vector of a new plot is its scale, which wrdata writes as the first column.
setplot new
set results = $curplot
let state = vector(256)
let gain_real = vector(256)
let gain_imag = vector(256)
let supply_ma = vector(256)
let code_real = vector(16)
let code_imag = vector(16)
let steps = 22.5 * vector(16)
let count = 0
let missed = 0
while count < 256 & missed = 0
  let phase_state = 0
  while phase_state < 16
    alter vsi = logic * state_sign_i[count]
    alter vsq = logic * state_sign_q[count]
    let code = state_code_i[count]
    alter vdi6 = logic * (floor(code / 64) - 2 * floor(code / 128))
    alter vdi5 = logic * (floor(code / 32) - 2 * floor(code / 64))
    alter vdi4 = logic * (floor(code / 16) - 2 * floor(code / 32))
    alter vdi3 = logic * (floor(code / 8) - 2 * floor(code / 16))
    alter vdi2 = logic * (floor(code / 4) - 2 * floor(code / 8))
    alter vdi1 = logic * (floor(code / 2) - 2 * floor(code / 4))
    alter vdi0 = logic * (code - 2 * floor(code / 2))
    let code = state_code_q[count]
    alter vdq6 = logic * (floor(code / 64) - 2 * floor(code / 128))
    alter vdq5 = logic * (floor(code / 32) - 2 * floor(code / 64))
    alter vdq4 = logic * (floor(code / 16) - 2 * floor(code / 32))
    alter vdq3 = logic * (floor(code / 8) - 2 * floor(code / 16))
    alter vdq2 = logic * (floor(code / 4) - 2 * floor(code / 8))
    alter vdq1 = logic * (floor(code / 2) - 2 * floor(code / 4))
    alter vdq0 = logic * (code - 2 * floor(code / 2))
    ac lin 1 60g 60g
    set gain_plot = $curplot
    let gain = (v(outp) - v(outn)) / (v(inip) - v(inin))
    let {$results}.gain_real[{$results}.count] = real(gain)
    let {$results}.gain_imag[{$results}.count] = imag(gain)
    * supply current, with the current of each control source whichever way it flows, so
    * that a pin that sinks current can't lower the figure
    setplot previous
    let fed = abs(i(vsi)) + abs(i(vsq))
    let fed = fed + abs(i(vdi6)) + abs(i(vdi5)) + abs(i(vdi4)) + abs(i(vdi3)) + abs(i(vdi2)) + abs(i(vdi1)) + abs(i(vdi0))
    let fed = fed + abs(i(vdq6)) + abs(i(vdq5)) + abs(i(vdq4)) + abs(i(vdq3)) + abs(i(vdq2)) + abs(i(vdq1)) + abs(i(vdq0))
    let {$results}.supply_ma[{$results}.count] = 1000 * (fed - i(vdd))
    destroy $curplot
    destroy $gain_plot
    setplot $results
    let code_real[phase_state] = gain_real[count]
    let code_imag[phase_state] = gain_imag[count]
    let count = count + 1
    let phase_state = phase_state + 1
  end
  * phase and gain error of this code, as the post script computes them
  let code_gain = code_real + j(code_imag)
  let error = 180 / pi * cph(code_gain / code_gain[0]) - steps
  let error = error - 360 * ceil((error - 180) / 360)
  let level = db(code_gain)
  let spread = level - mean(level)
  if sqrt(mean(error * error)) > phase_limit | sqrt(mean(spread * spread)) > gain_limit
    let missed = 1
  end
end
setplot new
let state = vector({$results}.count)
let gain_real = {$results}.gain_real[0,{$results}.count - 1]
let gain_imag = {$results}.gain_imag[0,{$results}.count - 1]
let supply_ma = {$results}.supply_ma[0,{$results}.count - 1]
set wr_vecnames
set wr_singlescale
set numdgt = 12
wrdata states.dat gain_real gain_imag supply_ma
.endc

.end
