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

* A first guess at the bias nodes. From the default guess of 0 V every DAC source starts off,
* the nodes between the open switches and the sources float, the matrix is singular and ngspice
* falls back to gmin stepping, which took ten times the iterations of a state on the extracted
* cell. A nodeset only starts the search; the operating point is the circuit's own. Add no
* other node: a guess of 1.6 V at the four collectors, within 10 mV of their solution, sent
* most states at 27 C into gmin stepping.
.nodeset v(xdut.vref)=0.57 v(xdut.vb)=1.57 v(xdut.vlogic)=0.88

* The ac analysis keeps the operating point that it solves first, and the supply current is
* read from it, so each state costs one operating point.
.option keepopinfo

* KLU gave the same gains and currents to nine digits as the default solver on the extracted
* cell, in a tenth of the time. With the default reltol the operating point of some states
* failed outright at 125 C and in some mismatch samples; 1e-4 converged at all the points tried.
.option klu reltol=1e-4

* Only the vectors that the benches read are kept, since storing all 3,705 nodes and branches of
* the extracted cell in every analysis took nearly a third of the time of a state at 27 C. A
* vector that a bench reads must be added here, or it is missing from its plot.
.save v(outp) v(outn) v(inip) v(inin) i(vdd) i(vsi) i(vsq)
+ i(vdi6) i(vdi5) i(vdi4) i(vdi3) i(vdi2) i(vdi1) i(vdi0) i(vdq6) i(vdq5) i(vdq4) i(vdq3) i(vdq2) i(vdq1) i(vdq0)

* Away from 27 C each operating point goes straight to gmin stepping. ngspice starts and limits
* the base-emitter voltage of each HBT at a value worked out from its saturation current at
* 27 C, so at -40 and 125 C the direct Newton iteration failed at every state, after up to 100
* iterations. Gmin stepping starts from zero either way, so the operating point is the same.
.control
if $?temp
  if abs($temp - 27) > 10
    option noopiter
  end
end
.endc
