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

* The ac analysis keeps the operating point that it solves first, and the supply current is
* read from it. This gives the same numbers as a separate op in half the time.
.option keepopinfo

* KLU gave the same gains and currents to nine digits as the default solver on the
* extracted cell, in a tenth of the time. With the default reltol the operating point of
* some states failed outright at 125 C and in some mismatch samples; 1e-4 converged at all
* the points tried.
.option klu reltol=1e-4

.control
.include ../cells/vector_modulator_states.inc
let count = length(state_code_i)
* The first vector of a new plot is its scale, which wrdata writes as the first column.
setplot new
set results = $curplot
let state = vector(count)
let gain_real = vector(count)
let gain_imag = vector(count)
let supply_ma = vector(count)
let index = 0
while index < count
  * control sources
  alter vsi = logic * state_sign_i[index]
  alter vsq = logic * state_sign_q[index]
  let code = state_code_i[index]
  alter vdi6 = logic * (floor(code / 64) - 2 * floor(code / 128))
  alter vdi5 = logic * (floor(code / 32) - 2 * floor(code / 64))
  alter vdi4 = logic * (floor(code / 16) - 2 * floor(code / 32))
  alter vdi3 = logic * (floor(code / 8) - 2 * floor(code / 16))
  alter vdi2 = logic * (floor(code / 4) - 2 * floor(code / 8))
  alter vdi1 = logic * (floor(code / 2) - 2 * floor(code / 4))
  alter vdi0 = logic * (code - 2 * floor(code / 2))
  let code = state_code_q[index]
  alter vdq6 = logic * (floor(code / 64) - 2 * floor(code / 128))
  alter vdq5 = logic * (floor(code / 32) - 2 * floor(code / 64))
  alter vdq4 = logic * (floor(code / 16) - 2 * floor(code / 32))
  alter vdq3 = logic * (floor(code / 8) - 2 * floor(code / 16))
  alter vdq2 = logic * (floor(code / 4) - 2 * floor(code / 8))
  alter vdq1 = logic * (floor(code / 2) - 2 * floor(code / 4))
  alter vdq0 = logic * (code - 2 * floor(code / 2))
  * gain at 60 GHz
  ac lin 1 60g 60g
  set gain_plot = $curplot
  let gain = (v(outp) - v(outn)) / (v(inip) - v(inin))
  let {$results}.gain_real[{$results}.index] = real(gain)
  let {$results}.gain_imag[{$results}.index] = imag(gain)
  * Supply current, with the current of each control source whichever way it flows, so that
  * a pin that sinks current can't lower the figure.
  setplot previous
  let fed = abs(i(vsi)) + abs(i(vsq))
  let fed = fed + abs(i(vdi6)) + abs(i(vdi5)) + abs(i(vdi4)) + abs(i(vdi3)) + abs(i(vdi2)) + abs(i(vdi1)) + abs(i(vdi0))
  let fed = fed + abs(i(vdq6)) + abs(i(vdq5)) + abs(i(vdq4)) + abs(i(vdq3)) + abs(i(vdq2)) + abs(i(vdq1)) + abs(i(vdq0))
  let {$results}.supply_ma[{$results}.index] = 1000 * (fed - i(vdd))
  destroy $curplot
  destroy $gain_plot
  setplot $results
  let index = index + 1
end
set wr_vecnames
set wr_singlescale
set numdgt = 12
wrdata states.dat gain_real gain_imag supply_ma
.endc

.end
