gain of the I VGA of vector_modulator alone, at full scale and at a low code

xdut vdd 0 inip inin inqp inqn outp outn si sq di6 di5 di4 di3 di2 di1 di0 dq6 dq5 dq4 dq3 dq2 dq1 dq0 vector_modulator

* supply
vdd vdd 0 {vdd}

.include ac_fixture.inc

* The Q DAC stays at code 0 and both signs positive. The low code is the code 20 dB below full scale,
* at the bottom of the control range.
.param low_code = 13
.csparam low = {low_code}

.control
let full = 127
let code = full
.include vga_gain_code.inc
ac lin 1 60g 60g
let gain = (v(outp) - v(outn)) / (v(inip) - v(inin))
let full_db = db(gain)
let full_deg = 180 / pi * cph(gain)
print full_db full_deg
let code = low
.include vga_gain_code.inc
ac lin 1 60g 60g
let gain = (v(outp) - v(outn)) / (v(inip) - v(inin))
let low_db = db(gain)
let low_deg = 180 / pi * cph(gain)
print low_db low_deg
.endc

.end
