band bench of vector_modulator

xdut vdd 0 inip inin inqp inqn outp outn si sq di6 di5 di4 di3 di2 di1 di0 dq6 dq5 dq4 dq3 dq2 dq1 dq0 vector_modulator

* supply
vdd vdd 0 {vdd}

.include ac_fixture.inc

.control
.include ../cells/vector_modulator_states.inc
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
let state_index = 0
* the 16 phase states of the top amplitude code
while state_index < states
  .include state_controls.inc
  * gain at 57, 60, 63 and 66 GHz
  ac lin 4 57g 66g
  set gain_plot = $curplot
  let gain = (v(outp) - v(outn)) / (v(inip) - v(inin))
  let point = 0
  while point < frequencies
    let row = {$results}.state_index * frequencies + point
    let {$results}.frequency[row] = real(frequency[point])
    let {$results}.state[row] = {$results}.state_index
    let {$results}.gain_real[row] = real(gain[point])
    let {$results}.gain_imag[row] = imag(gain[point])
    let point = point + 1
  end
  * the operating point that the ac analysis kept
  setplot previous
  destroy $curplot
  destroy $gain_plot
  setplot $results
  let state_index = state_index + 1
end
set wr_vecnames
set wr_singlescale
set numdgt = 12
wrdata band.dat state gain_real gain_imag
.endc

.end
