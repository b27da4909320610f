states bench of vector_modulator

xdut vdd 0 inip inin inqp inqn outp outn si sq di6 di5 di4 di3 di2 di1 di0 dq6 dq5 dq4 dq3 dq2 dq1 dq0 vector_modulator

* supply
vdd vdd 0 {vdd}

.include ac_fixture.inc

.control
.include ../cells/vector_modulator_states.inc
* The first vector of a new plot is its scale, which wrdata writes as the first column.
setplot new
set results = $curplot
let state = vector(16)
let gain_real = vector(16)
let gain_imag = vector(16)
let supply_ma = vector(16)
* the 16 phase states of the top amplitude code
let state_index = 0
while state_index < 16
  .include state_point.inc
  let state_index = state_index + 1
end
set wr_vecnames
set wr_singlescale
set numdgt = 12
wrdata states.dat gain_real gain_imag supply_ma
.endc

.end
