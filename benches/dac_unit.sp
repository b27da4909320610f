operating point of one DAC unit source and its switch, biased from the reference diode

* The unit density of the first sizing, 25 uA per um of source width, at the unit length of 0.5 um.
* The diode is four units wide and carries four unit currents, as in the cell. The tail is held
* at 0.71 V, near the tail of the cell at full scale.
.param unit_width = 2e-6
.param unit_current = {25 * unit_width}
iref 0 vref dc {4 * unit_current}
xdiode vref vref 0 0 sg13_lv_nmos w={4 * unit_width} l=0.5u ng=4
xsource dac vref 0 0 sg13_lv_nmos w={unit_width} l=0.5u ng=1
xswitch tail on dac 0 sg13_lv_nmos w={unit_width} l=0.13u ng=1
* a source 1% longer, for the sensitivity of the current to the length
xlonger longer_dac vref 0 0 sg13_lv_nmos w={unit_width} l=0.505u ng=1
xlonger_switch tail on longer_dac 0 sg13_lv_nmos w={unit_width} l=0.13u ng=1
von on 0 dc 1.2
vtail tail 0 dc 0.71

.control
op
let gate_v = v(vref)
let unit_ua = 1e6 * @n.xsource.nsg13_lv_nmos[ids]
let gm_over_id = @n.xsource.nsg13_lv_nmos[gm] / @n.xsource.nsg13_lv_nmos[ids]
let saturation_v = @n.xsource.nsg13_lv_nmos[vdss]
let switch_v = v(tail) - v(dac)
let length_sensitivity = 100 * (1 - @n.xlonger.nsg13_lv_nmos[ids] / @n.xsource.nsg13_lv_nmos[ids])
print gate_v unit_ua gm_over_id saturation_v switch_v length_sensitivity
.endc
.end
