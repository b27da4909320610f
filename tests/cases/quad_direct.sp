state 0 with the quad bases driven straight from 1.2 V logic levels
vsupply vdd 0 {vdd}
vsip sip 0 {quad_high}
vsin sin 0 {quad_low}
vsqp sqp 0 {quad_high}
vsqn sqn 0 {quad_low}
vdi6 di[6] 0 1.2
vdi5 di[5] 0 1.2
vdi4 di[4] 0 1.2
vdi3 di[3] 0 1.2
vdi2 di[2] 0 1.2
vdi1 di[1] 0 1.2
vdi0 di[0] 0 1.2
vdq6 dq[6] 0 0
vdq5 dq[5] 0 0
vdq4 dq[4] 0 0
vdq3 dq[3] 0 0
vdq2 dq[2] 0 0
vdq1 dq[1] 0 0
vdq0 dq[0] 0 0
vip drivep 0 dc 0 ac 0.5
vin driven 0 dc 0 ac -0.5
cip drivep inip 10p
cin driven inin 10p
cqp inqp 0 10p
cqn inqn 0 10p
xdut vdd 0 inip inin inqp inqn outp outn sip sin sqp sqn di[6] di[5] di[4] di[3] di[2] di[1] di[0] dq[6] dq[5] dq[4] dq[3] dq[2] dq[1] dq[0] quad_direct
cop outp loadp 10p
con outn loadn 10p
rop loadp 0 50
ron loadn 0 50
cpp outp 0 20f
cpn outn 0 20f
.control
op
let collector_v = v(xdut.i_collector_p)
let tail_v = v(xdut.i_tail)
print collector_v tail_v
ac lin 1 60e9 60e9
let gain_db = db(v(outp)-v(outn))
print gain_db
.endc
.end
