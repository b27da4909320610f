range bench of vector_modulator

xdut vdd 0 inip inin inqp inqn outp outn si sq di6 di5 di4 di3 di2 di1 di0 dq6 dq5 dq4 dq3 dq2 dq1 dq0 vector_modulator

* supply
vdd vdd 0 {vdd}

.include ac_fixture.inc

* The limits of the rows phase_rms and gain_rms. The deck uses them only to stop after the
* first amplitude code that misses one, since no later code counts towards the control range.
* The post script reads the limits file itself and refuses a run that stopped at a code that
* meets both.
.param phase_limit_deg = 6
.param gain_limit_db = 1
.csparam phase_limit = {phase_limit_deg}
.csparam gain_limit = {gain_limit_db}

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
let state_index = 0
let missed = 0
* amplitude codes from the top down, 16 phase states each
while state_index < 256 & missed = 0
  let phase_state = 0
  while phase_state < 16
    .include state_point.inc
    let code_real[phase_state] = gain_real[state_index]
    let code_imag[phase_state] = gain_imag[state_index]
    let state_index = state_index + 1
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
let state = vector({$results}.state_index)
let gain_real = {$results}.gain_real[0,{$results}.state_index - 1]
let gain_imag = {$results}.gain_imag[0,{$results}.state_index - 1]
set wr_vecnames
set wr_singlescale
set numdgt = 12
wrdata range.dat gain_real gain_imag
.endc

.end
