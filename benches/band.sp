band bench of vector_modulator

xdut vdd 0 inip inin inqp inqn outp outn si sq di6 di5 di4 di3 di2 di1 di0 dq6 dq5 dq4 dq3 dq2 dq1 dq0 vector_modulator

* solver, tolerance and first guess at the bias nodes as in the states bench
.option klu reltol=1e-4
.nodeset v(xdut.vref)=0.57 v(xdut.vb)=1.57 v(xdut.vlogic)=0.88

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

.control
.include ../cells/vector_modulator_states.inc
define bit(code, weight) floor(code / weight) - 2 * floor(code / (2 * weight))
let states = 16
let frequencies = 4
let count = states * frequencies
* The first vector of a new plot is its scale, which wrdata writes as the first column.
setplot new
set results = $curplot
let frequency = vector(count)
let state = vector(count)
let gain_real = vector(count)
let gain_imag = vector(count)
let index = 0
while index < states
  * control sources, the 16 phase states of amplitude code 0
  alter vsi = logic * state_sign_i[index]
  alter vsq = logic * state_sign_q[index]
  foreach bit_index 6 5 4 3 2 1 0
    let weight = 2 ^ $bit_index
    let level = logic * bit(state_code_i[index], weight)
    alter vdi{$bit_index} = level
    let level = logic * bit(state_code_q[index], weight)
    alter vdq{$bit_index} = level
  end
  * gain at 57, 60, 63 and 66 GHz
  ac lin 4 57g 66g
  set gain_plot = $curplot
  let gain = (v(outp) - v(outn)) / (v(inip) - v(inin))
  let point = 0
  while point < frequencies
    let row = {$results}.index * frequencies + point
    let {$results}.frequency[row] = real(frequency[point])
    let {$results}.state[row] = {$results}.index
    let {$results}.gain_real[row] = real(gain[point])
    let {$results}.gain_imag[row] = imag(gain[point])
    let point = point + 1
  end
  setplot $results
  destroy $gain_plot
  let index = index + 1
end
set wr_vecnames
set wr_singlescale
set numdgt = 12
wrdata band.dat state gain_real gain_imag
.endc

.end
