compression bench of vector_modulator

xdut vdd 0 inip inin inqp inqn outp outn si sq di6 di5 di4 di3 di2 di1 di0 dq6 dq5 dq4 dq3 dq2 dq1 dq0 vector_modulator

* KLU as in the states bench. Its tighter reltol and its nodeset each made the transient stop
* with a time step too small on the extracted cell, so neither is used here. With the
* trapezoidal rule the first steps still stopped so at some corners; Gear integration ran them
* and gave the same ip1db within 0.02 dB and the same settle time.
.option klu method=gear

* supply
vdd vdd 0 {vdd}

* drive at 60 GHz, Q leading I by 90 degrees, AC coupled, level set in the control block
vinip drive_ip 0 dc 0 sin(0 0 60g 0 0 0)
vinin drive_in 0 dc 0 sin(0 0 60g 0 0 180)
vinqp drive_qp 0 dc 0 sin(0 0 60g 0 0 90)
vinqn drive_qn 0 dc 0 sin(0 0 60g 0 0 -90)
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

.control
.include ../cells/vector_modulator_states.inc
define bit(code, weight) floor(code / weight) - 2 * floor(code / (2 * weight))
* state 0
alter vsi = logic * state_sign_i[0]
alter vsq = logic * state_sign_q[0]
foreach index 6 5 4 3 2 1 0
  let weight = 2 ^ $index
  let level = logic * bit(state_code_i[0], weight)
  alter vdi{$index} = level
  let level = logic * bit(state_code_q[0], weight)
  alter vdq{$index} = level
end
* 24 points per carrier period, 6 periods kept after 6 periods of settling. The gain still drifts
* near compression, so a shorter window reads another figure: with the refined table, 2 periods
* after 2 read ip1db 0.47 dB lower at tt and failed the settling check at both hbt_wcs corners.
* 24 points read ip1db 0.03 dB lower than 32 at tt, hbt_wcs_res_wcs and hbt_bcs_res_bcs, and 16
* points 0.08 dB lower (design document, section Transient benches).
let period = 1 / 60g
let time_step = period / 24
let start = 6 * period
let stop = 12 * period
let kept = 6 * 24
set wr_vecnames
set wr_singlescale
set numdgt = 12
* Each level costs about 4 CPU-seconds on the extracted cell, so the steps are dense only
* around the compression point and the lowest two give the small-signal gain. The dense steps
* start at the row's limit of -15 dBm, since a cell compressed by 1 dB there fails whatever the
* level below it.
setplot new
set results = $curplot
let small_signal_db = 0
let gain_db = 0
let compression_db = 0
let level = 0
foreach power_dbm -40 -30 -15 -13 -12 -11 -10 -9 -7 -5
  * The differential I amplitude gives the power into 100 ohm, and each input pin carries half of it.
  let amplitude = sqrt(2 * 100 * 1m * 10 ^ ($power_dbm / 10)) / 2
  alter @vinip[sin] = [ 0 $&amplitude 60g 0 0 0 ]
  alter @vinin[sin] = [ 0 $&amplitude 60g 0 0 180 ]
  alter @vinqp[sin] = [ 0 $&amplitude 60g 0 0 90 ]
  alter @vinqn[sin] = [ 0 $&amplitude 60g 0 0 -90 ]
  tran $&time_step $&stop $&start $&time_step
  set transient = $curplot
  linearize v(inip) v(inin) v(outp) v(outn)
  set uniform = $curplot
  let input = v(inip) - v(inin)
  let output = v(outp) - v(outn)
  * Every level after the first is appended to the data file as a block under its own header.
  wrdata compression.dat input output
  set appendwrite
  * gain over the kept periods, as the post script reads it
  let rotation = exp(-j(2 * pi * 60g * time[0,kept - 1]))
  let {$results}.gain_db = db(mean(output[0,kept - 1] * rotation) / mean(input[0,kept - 1] * rotation))
  destroy $uniform
  destroy $transient
  setplot $results
  if level = 0
    let small_signal_db = gain_db
  end
  let compression_db = small_signal_db - gain_db
  let level = level + 1
  * No level after the first that is compressed by 1 dB moves the figure, so the sweep stops
  * there. The margin keeps a level that the post script reads just under 1 dB from ending it.
  if compression_db > 1.02
    break
  end
end
.endc

.end
