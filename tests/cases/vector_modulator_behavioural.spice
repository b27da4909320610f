* Behavioural stand-in of vector_modulator for the states bench test, built of ideal sources
* with values that tests/test_states_bench.py repeats in its hand calculation.

.subckt vector_modulator VDD VSS INIP ININ INQP INQN OUTP OUTN SI SQ DI[6] DI[5] DI[4] DI[3] DI[2] DI[1] DI[0]
+ DQ[6] DQ[5] DQ[4] DQ[3] DQ[2] DQ[1] DQ[0]
* input bias
rinip INIP VSS 1k
rinin ININ VSS 1k
rinqp INQP VSS 1k
rinqn INQN VSS 1k
* control decoding
bsign_i sign_i VSS v = 1 - v(SI) / 0.6
bsign_q sign_q VSS v = 1 - v(SQ) / 0.6
bcode_i code_i VSS v = (64 * v(DI[6]) + 32 * v(DI[5]) + 16 * v(DI[4]) + 8 * v(DI[3]) + 4 * v(DI[2]) + 2 * v(DI[1]) + v(DI[0])) / 1.2
bcode_q code_q VSS v = (64 * v(DQ[6]) + 32 * v(DQ[5]) + 16 * v(DQ[4]) + 8 * v(DQ[3]) + 4 * v(DQ[2]) + 2 * v(DQ[1]) + v(DQ[0])) / 1.2
* q path low-pass section
eq q_drive VSS INQP INQN 1
rq q_drive q_filtered 200
cq q_filtered VSS 2f
* output, 40 mS per VGA at code 127
bout OUTN OUTP i = 40m / 127 * (v(sign_i) * v(code_i) * v(INIP, ININ) + v(sign_q) * v(code_q) * v(q_filtered))
rpullup_p VDD OUTP 50
rpullup_n VDD OUTN 50
* supply, 10 mA and 1 mA per 127 codes
rsupply VDD VSS 330
bsupply VDD VSS i = 1m * (v(code_i) + v(code_q)) / 127
* sign input load, 0.1 mA at 1.2 V
rsign SI VSS 12k
.ends vector_modulator
