* Behavioural stand-in of vector_modulator for the transition and compression bench tests, built
* of ideal sources with values that tests/test_transition.py and tests/test_compression.py repeat.

.subckt vector_modulator VDD VSS INIP ININ INQP INQN OUTP OUTN SI SQ DI[6] DI[5] DI[4] DI[3] DI[2] DI[1] DI[0]
+ DQ[6] DQ[5] DQ[4] DQ[3] DQ[2] DQ[1] DQ[0]
* input bias
rinip INIP VSS 1k
rinin ININ VSS 1k
rinqp INQP VSS 1k
rinqn INQN VSS 1k
* control decoding
bsign_i sign_i_decoded VSS v = 1 - v(SI) / 0.6
bsign_q sign_q_decoded VSS v = 1 - v(SQ) / 0.6
bcode_i code_i_decoded VSS v = (64 * v(DI[6]) + 32 * v(DI[5]) + 16 * v(DI[4]) + 8 * v(DI[3]) + 4 * v(DI[2]) + 2 * v(DI[1]) + v(DI[0])) / 1.2
bcode_q code_q_decoded VSS v = (64 * v(DQ[6]) + 32 * v(DQ[5]) + 16 * v(DQ[4]) + 8 * v(DQ[3]) + 4 * v(DQ[2]) + 2 * v(DQ[1]) + v(DQ[0])) / 1.2
* control settling, 100 ps on the signs and 200 ps on the codes
rsign_i sign_i_decoded sign_i 1k
csign_i sign_i VSS 100f
rsign_q sign_q_decoded sign_q 1k
csign_q sign_q VSS 100f
rcode_i code_i_decoded code_i 1k
ccode_i code_i VSS 200f
rcode_q code_q_decoded code_q 1k
ccode_q code_q VSS 200f
* output, 40 mS per VGA at code 127, the I path compressing as v - 10 v^3
bout OUTN OUTP i = 40m / 127 * (v(sign_i) * v(code_i) * (1 - 10 * v(INIP, ININ) * v(INIP, ININ)) * v(INIP, ININ) + v(sign_q) * v(code_q) * v(INQP, INQN))
rpullup_p VDD OUTP 50
rpullup_n VDD OUTN 50
.ends vector_modulator
