transition bench of vector_modulator

xdut vdd 0 inip inin inqp inqn outp outn si sq di6 di5 di4 di3 di2 di1 di0 dq6 dq5 dq4 dq3 dq2 dq1 dq0 vector_modulator

* KLU as in the states bench. Its tighter reltol and its nodeset each made the transient stop
* with a time step too small on the extracted cell, so neither is used here. With the
* trapezoidal rule the first steps still stopped so at some corners; Gear integration ran them
* and gave the same ip1db within 0.02 dB and the same settle time.
.option klu method=gear

* supply
vdd vdd 0 {vdd}

* drive at 60 GHz, 20 mV peak differential in the transient, Q leading I by 90 degrees, AC coupled
vinip drive_ip 0 dc 0 ac 0.5 0 sin(0 10m 60g 0 0 0)
vinin drive_in 0 dc 0 ac 0.5 180 sin(0 10m 60g 0 0 180)
vinqp drive_qp 0 dc 0 ac 0.5 90 sin(0 10m 60g 0 0 90)
vinqn drive_qn 0 dc 0 ac 0.5 -90 sin(0 10m 60g 0 0 -90)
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

* control, at the 1.2 V logic level unless a row sets logic_high, stepped in the control block
.param logic_high = 1.2
.csparam logic = {logic_high}
vsi si 0 pulse(0 0 0 20p 20p 1 2)
vsq sq 0 pulse(0 0 0 20p 20p 1 2)
vdi6 di6 0 pulse(0 0 0 20p 20p 1 2)
vdi5 di5 0 pulse(0 0 0 20p 20p 1 2)
vdi4 di4 0 pulse(0 0 0 20p 20p 1 2)
vdi3 di3 0 pulse(0 0 0 20p 20p 1 2)
vdi2 di2 0 pulse(0 0 0 20p 20p 1 2)
vdi1 di1 0 pulse(0 0 0 20p 20p 1 2)
vdi0 di0 0 pulse(0 0 0 20p 20p 1 2)
vdq6 dq6 0 pulse(0 0 0 20p 20p 1 2)
vdq5 dq5 0 pulse(0 0 0 20p 20p 1 2)
vdq4 dq4 0 pulse(0 0 0 20p 20p 1 2)
vdq3 dq3 0 pulse(0 0 0 20p 20p 1 2)
vdq2 dq2 0 pulse(0 0 0 20p 20p 1 2)
vdq1 dq1 0 pulse(0 0 0 20p 20p 1 2)
vdq0 dq0 0 pulse(0 0 0 20p 20p 1 2)

* The post script finds the midpoint of the control step on this unit step, which has the
* same timing as the control sources.
vstep control_step 0 pulse(0 1 0 20p 20p 1 2)

.control
.include ../cells/vector_modulator_states.inc
define bit(code, weight) floor(code / weight) - 2 * floor(code / (2 * weight))
let edge = 20p
let delay = 100p
* 24 points per carrier period
let time_step = 1 / (60g * 24)
* The run ends 1 ns after the control step. A design that is still beyond the limits then fails
* in the post script rather than reading short.
let stop = 1.1n
set wr_vecnames
set wr_singlescale
set numdgt = 12
alter @vstep[pulse] = [ 0 1 $&delay $&edge $&edge 1 2 ]
* Each target state is first held from the start for an AC point at its own operating point,
* whose gain gives the final value of the step.
foreach target 8 4
  foreach origin $target 0
    * control sources
    let initial = logic * state_sign_i[$origin]
    let final = logic * state_sign_i[$target]
    alter @vsi[pulse] = [ $&initial $&final $&delay $&edge $&edge 1 2 ]
    let initial = logic * state_sign_q[$origin]
    let final = logic * state_sign_q[$target]
    alter @vsq[pulse] = [ $&initial $&final $&delay $&edge $&edge 1 2 ]
    foreach index 6 5 4 3 2 1 0
      let weight = 2 ^ $index
      let initial = logic * bit(state_code_i[$origin], weight)
      let final = logic * bit(state_code_i[$target], weight)
      alter @vdi{$index}[pulse] = [ $&initial $&final $&delay $&edge $&edge 1 2 ]
      let initial = logic * bit(state_code_q[$origin], weight)
      let final = logic * bit(state_code_q[$target], weight)
      alter @vdq{$index}[pulse] = [ $&initial $&final $&delay $&edge $&edge 1 2 ]
    end
    if $origin = $target
      ac lin 1 60g 60g
      let gain = (v(outp) - v(outn)) / (v(inip) - v(inin))
      let gain_real = real(gain)
      let gain_imag = imag(gain)
      wrdata transition_0_{$target}_gain.dat gain_real gain_imag
      destroy $curplot
    else
      tran $&time_step $&stop 0 $&time_step
      set transient = $curplot
      linearize v(control_step) v(inip) v(inin) v(outp) v(outn)
      set uniform = $curplot
      let control = v(control_step)
      let input = v(inip) - v(inin)
      let output = v(outp) - v(outn)
      wrdata transition_0_{$target}.dat control input output
      destroy $uniform
      destroy $transient
    end
  end
end
.endc

.end
