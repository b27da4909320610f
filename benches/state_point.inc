* One operating point and one AC point at 60 GHz for the state in state_index, stored at that
* index in the plot named by results. The ac analysis keeps the operating point that it solves
* first (option keepopinfo), and the supply current is read from it.
.include state_controls.inc
ac lin 1 60g 60g
set gain_plot = $curplot
let gain = (v(outp) - v(outn)) / (v(inip) - v(inin))
let {$results}.gain_real[{$results}.state_index] = real(gain)
let {$results}.gain_imag[{$results}.state_index] = imag(gain)
* supply current, with the current of each control source whichever way it flows, so
* that a pin that sinks current can't lower the figure
setplot previous
let fed = abs(i(vsi)) + abs(i(vsq))
let fed = fed + abs(i(vdi6)) + abs(i(vdi5)) + abs(i(vdi4)) + abs(i(vdi3)) + abs(i(vdi2)) + abs(i(vdi1)) + abs(i(vdi0))
let fed = fed + abs(i(vdq6)) + abs(i(vdq5)) + abs(i(vdq4)) + abs(i(vdq3)) + abs(i(vdq2)) + abs(i(vdq1)) + abs(i(vdq0))
let {$results}.supply_ma[{$results}.state_index] = 1000 * (fed - i(vdd))
destroy $curplot
destroy $gain_plot
setplot $results
