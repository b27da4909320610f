npn13G2 sweep that stops with an ngspice error after its first operating point
xq c b 0 0 npn13G2 Nx={nx}
vcoll c 0 {vce}
vbase b 0 0.8
.control
op
wrdata operating_points.data v(c) v(b)
alter nosuchdevice dc = 1
.endc
.end
