deck that names a model the kit lacks
vsupply top 0 {vdd}
xmystery top 0 mystery_device
.control
op
.endc
.end
