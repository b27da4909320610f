npn13G2 two-port admittances against collector current

* The point file included ahead of this deck sets nx and vce and gives the control section the
* collector current of the first point, the number of points and the points a decade.
xq c b 0 0 npn13G2 Nx={nx}

* During the bias search iforce sets the collector current and eloop moves the base until the
* collector sits at vce. The found base voltage then goes into vbase, the loop is opened and
* rcoll ties the collector to vcoll, so both ports are driven by ideal sources in the AC runs.
vset vset 0 {vce}
iforce 0 c 0
eloop drive 0 c vset 1e6
vbase b drive dc 0 ac 0
rcoll c coll 1e15
vcoll coll 0 dc {vce} ac 0

.control
setplot new
set results = $curplot
* The first vector of a new plot is its scale, which wrdata writes as the first column.
let row = vector(sweep_points)
let ic = vector(sweep_points)
let vce = vector(sweep_points)
let vbe = vector(sweep_points)
let gm = vector(sweep_points)
let cbe = vector(sweep_points)
let cbex = vector(sweep_points)
let cbc = vector(sweep_points)
let cbcx = vector(sweep_points)
let cbep = vector(sweep_points)
let gx = vector(sweep_points)
let frequencies = 0
set wr_vecnames
set wr_singlescale
set numdgt = 12
let point = 0
while point < sweep_points
  set index = $&point
  * bias search
  let current = sweep_first * 10^(point / sweep_per_decade)
  alter iforce dc = $&current
  alter eloop gain = 1e6
  alter vbase dc = 0
  alter rcoll resistance = 1e15
  op
  alter vbase dc = v(b)
  destroy $curplot
  * operating point at the fixed bias
  alter eloop gain = 0
  alter rcoll resistance = 1e-6
  op
  let {$results}.ic[$index] = @q.xq.qnpn13g2[ic]
  let {$results}.vce[$index] = v(c)
  let {$results}.vbe[$index] = v(b)
  let {$results}.gm[$index] = @q.xq.qnpn13g2[gm]
  let {$results}.cbe[$index] = @q.xq.qnpn13g2[cbe]
  let {$results}.cbex[$index] = @q.xq.qnpn13g2[cbex]
  let {$results}.cbc[$index] = @q.xq.qnpn13g2[cbc]
  let {$results}.cbcx[$index] = @q.xq.qnpn13g2[cbcx]
  let {$results}.cbep[$index] = @q.xq.qnpn13g2[cbep]
  let {$results}.gx[$index] = @q.xq.qnpn13g2[gx]
  destroy $curplot
  * base driven, collector shorted
  alter @vbase[acmag] = 1
  alter @vcoll[acmag] = 0
  ac dec 20 1e9 2e12
  let y11 = -i(vbase)
  let y21 = -i(vcoll)
  wrdata base_{$index}.data y11 y21
  let {$results}.frequencies = length(frequency)
  destroy $curplot
  * collector driven, base shorted
  alter @vbase[acmag] = 0
  alter @vcoll[acmag] = 1
  ac dec 20 1e9 2e12
  let y12 = -i(vbase)
  let y22 = -i(vcoll)
  wrdata collector_{$index}.data y12 y22
  destroy $curplot
  setplot $results
  let point = point + 1
end
wrdata operating_points.data ic vce vbe gm cbe cbex cbc cbcx cbep gx
* Overlap capacitances and the outer base resistance are model constants, read from the model
* that the subcircuit has built for this corner and size.
let cbeo = @xq:npn13g2_nx_vbic[cbeo]
let cbco = @xq:npn13g2_nx_vbic[cbco]
let rbx = @xq:npn13g2_nx_vbic[rbx]
let points = point
print points frequencies cbeo cbco rbx
.endc

.end
