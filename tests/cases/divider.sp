divider with a known output
vsupply top 0 {vdd}
rtop top middle 2k
rbottom middle 0 1k
.control
op
let half = v(middle)
print half
.endc
.end
