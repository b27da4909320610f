VGA sweep of vector_modulator for the state table

xdut vdd 0 inip inin inqp inqn outp outn si sq di6 di5 di4 di3 di2 di1 di0 dq6 dq5 dq4 dq3 dq2 dq1 dq0 vector_modulator

* supply
vdd vdd 0 {vdd}

.include ac_fixture.inc

.control
* Points 0 to 255 run the I VGA and 256 to 511 the Q VGA, sign 0 then sign 1, codes 0 to 127
* each, with the other VGA at sign 0 and code 0. They are the control states that the state
* point reads.
let sweep_point = vector(512)
let sweep_vga = floor(sweep_point / 256)
let sweep_sign = floor((sweep_point - 256 * sweep_vga) / 128)
let sweep_code = sweep_point - 256 * sweep_vga - 128 * sweep_sign
let state_sign_i = (1 - sweep_vga) * sweep_sign
let state_code_i = (1 - sweep_vga) * sweep_code
let state_sign_q = sweep_vga * sweep_sign
let state_code_q = sweep_vga * sweep_code
* The first vector of a new plot is its scale, which wrdata writes as the first column.
setplot new
set results = $curplot
let point = vector(512)
let gain_real = vector(512)
let gain_imag = vector(512)
let supply_ma = vector(512)
let state_index = 0
while state_index < 512
  .include state_point.inc
  let state_index = state_index + 1
end
set wr_vecnames
set wr_singlescale
set numdgt = 12
wrdata vga_sweep.dat gain_real gain_imag
.endc

.end
