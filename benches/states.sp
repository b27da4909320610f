states bench of vector_modulator

xdut vdd 0 inip inin inqp inqn outp outn si sq di6 di5 di4 di3 di2 di1 di0 dq6 dq5 dq4 dq3 dq2 dq1 dq0 vector_modulator

* supply
vdd vdd 0 {vdd}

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

* Control from the state table, at the 1.2 V logic level unless a row sets logic_high.
* Each table source follows the node state_index, so a dc sweep of vstate steps through the
* 256 states and an alter of vstate sets one state.
.param logic_high = 1.2
.include ../cells/vector_modulator_states_sources.inc
vstate state_index 0 dc 0
esi si 0 state_sign_i 0 {logic_high}
esq sq 0 state_sign_q 0 {logic_high}
edi6 di6 0 state_di6 0 {logic_high}
edi5 di5 0 state_di5 0 {logic_high}
edi4 di4 0 state_di4 0 {logic_high}
edi3 di3 0 state_di3 0 {logic_high}
edi2 di2 0 state_di2 0 {logic_high}
edi1 di1 0 state_di1 0 {logic_high}
edi0 di0 0 state_di0 0 {logic_high}
edq6 dq6 0 state_dq6 0 {logic_high}
edq5 dq5 0 state_dq5 0 {logic_high}
edq4 dq4 0 state_dq4 0 {logic_high}
edq3 dq3 0 state_dq3 0 {logic_high}
edq2 dq2 0 state_dq2 0 {logic_high}
edq1 dq1 0 state_dq1 0 {logic_high}
edq0 dq0 0 state_dq0 0 {logic_high}

* The limits of the rows phase_rms and gain_rms. The deck uses them only to stop after the
* first amplitude code that misses one, since no later code counts towards the control
* range. The post script reads the limits file itself and refuses a run that stopped early
* at a code that meets both.
.param phase_limit_deg = 6
.param gain_limit_db = 1
.csparam phase_limit = {phase_limit_deg}
.csparam gain_limit = {gain_limit_db}

* KLU gave the same gains and currents to nine digits as the default solver on the
* extracted cell, in a tenth of the time. With the default reltol the operating point of
* some states failed outright at 125 C and in some mismatch samples; 1e-4 converged at all
* the points tried.
.option klu reltol=1e-4

.control
* supply current of every state, each point starting from the one before
dc vstate 0 255 1
* the current of each control source counts whichever way it flows, so that a pin that
* sinks current can't lower the figure
let fed = abs(i(esi)) + abs(i(esq))
let fed = fed + abs(i(edi6)) + abs(i(edi5)) + abs(i(edi4)) + abs(i(edi3)) + abs(i(edi2)) + abs(i(edi1)) + abs(i(edi0))
let fed = fed + abs(i(edq6)) + abs(i(edq5)) + abs(i(edq4)) + abs(i(edq3)) + abs(i(edq2)) + abs(i(edq1)) + abs(i(edq0))
let supply_ma = 1000 * (fed - i(vdd))
set wr_vecnames
set wr_singlescale
set numdgt = 12
wrdata supply.dat supply_ma
destroy all

* gain at 60 GHz, one amplitude code of 16 phase states at a time
setplot new
set results = $curplot
let gain_real = vector(256)
let gain_imag = vector(256)
let code_real = vector(16)
let code_imag = vector(16)
let steps = 22.5 * vector(16)
let count = 0
let missed = 0
while count < 256 & missed = 0
  let phase_state = 0
  while phase_state < 16
    alter vstate = count
    ac lin 1 60g 60g
    set gain_plot = $curplot
    let gain = (v(outp) - v(outn)) / (v(inip) - v(inin))
    let {$results}.gain_real[{$results}.count] = real(gain)
    let {$results}.gain_imag[{$results}.count] = imag(gain)
    setplot $results
    destroy $gain_plot
    let code_real[phase_state] = gain_real[count]
    let code_imag[phase_state] = gain_imag[count]
    let count = count + 1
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
* The first vector of a new plot is its scale, which wrdata writes as the first column.
setplot new
let state = vector({$results}.count)
let gain_real = {$results}.gain_real[0,{$results}.count - 1]
let gain_imag = {$results}.gain_imag[0,{$results}.count - 1]
wrdata states.dat gain_real gain_imag
.endc

.end
