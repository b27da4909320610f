vector modulator stack at the 45 degree state, full scale
vsupply vdd 0 {vdd}
vsi si 0 0
vsq sq 0 0
* code 90 on both DACs
vdi6 di[6] 0 1.2
vdi5 di[5] 0 0
vdi4 di[4] 0 1.2
vdi3 di[3] 0 1.2
vdi2 di[2] 0 0
vdi1 di[1] 0 1.2
vdi0 di[0] 0 0
vdq6 dq[6] 0 1.2
vdq5 dq[5] 0 0
vdq4 dq[4] 0 1.2
vdq3 dq[3] 0 1.2
vdq2 dq[2] 0 0
vdq1 dq[1] 0 1.2
vdq0 dq[0] 0 0
xdut vdd 0 inip inin inqp inqn outp outn si sq di[6] di[5] di[4] di[3] di[2] di[1] di[0] dq[6] dq[5] dq[4] dq[3] dq[2] dq[1] dq[0] vector_modulator
.control
op
let supply_ma = -i(vsupply)*1000
let output_v = v(outp)
let collector_v = v(xdut.i_collector_p)
let tail_v = v(xdut.i_tail)
let bias_v = v(xdut.vb)
let logic_v = v(xdut.vlogic)
let reference_v = v(xdut.vref)
let sign_high_v = v(xdut.sip)
let sign_low_v = v(xdut.sin)
print supply_ma output_v collector_v tail_v bias_v logic_v reference_v sign_high_v sign_low_v
.endc
.end
