snm: read and hold static noise margin
* ============================================================================
* snm.sp     read and hold static noise margin
* ============================================================================
* Rotated-axes method: for a sweep of u, each half cell is solved with its
* input tied to its own output plus sqrt(2)*u, which puts both butterfly
* curves on a common u grid. The largest square of each lobe is the largest
* separation of the curves along the 45 degree axis over sqrt(2).

VDD    vdd   0  {vdd}
VU     u     0  0

* ----------------------------------------------------------------------------
* Read: wordline high, bitlines and rails at the supplies
* ----------------------------------------------------------------------------
VWLR   wlr   0  {vdd}
XREAD  vdd vdd wlr vdd 0 vdd 0 bitcell

ERL    frl   0  vol='v(xread.q) + 1.41421356*v(u)'
ERR    frr   0  vol='v(xread.qb) - 1.41421356*v(u)'
RRL    frl   xread.qb  1e-3
RRR    frr   xread.q   1e12

* ----------------------------------------------------------------------------
* Hold: wordline low, rails at the hold point
* ----------------------------------------------------------------------------
* The rails are set 150 mV inside the supplies by bench sources. This stands
* in for the sensors until bics_vdd and bics_vss can be placed here.
VWLH   wlh   0  0
VVDDV  vddv  0  {vdd-0.15}
VVSSV  vssv  0  0.15
XHOLD  vdd vdd wlh vddv vssv vdd 0 bitcell

EHL    fhl   0  vol='v(xhold.q) + 1.41421356*v(u)'
EHR    fhr   0  vol='v(xhold.qb) - 1.41421356*v(u)'
RHL    fhl   xhold.qb  1e-3
RHR    fhr   xhold.q   1e12

.control
set num_threads=1

* left halves driven, loop broken at QB
dc vu -0.9 0.9 2m
let read_left = 1.41421356*v(xread.q) + v(u)
let hold_left = 1.41421356*v(xhold.q) + v(u)

* right halves driven, loop broken at Q
alter rrl 1e12
alter rrr 1e-3
alter rhl 1e12
alter rhr 1e-3
dc vu -0.9 0.9 2m
let read_right = 1.41421356*v(xread.qb) - v(u)
let hold_right = 1.41421356*v(xhold.qb) - v(u)

* smaller lobe of each butterfly
* Each lobe is searched on its own side of u = 0 only. Past the stable
* points the clamped tails of the two curves cross again with the opposite
* sign, so a search over the whole sweep would report the tail.
let read_gap = dc1.read_left - read_right
let hold_gap = dc1.hold_left - hold_right
let below = v(u) le 0
let above = v(u) ge 0
let read_upper = vecmax(read_gap*below - 10*above)
let read_lower = vecmax(-read_gap*above - 10*below)
let hold_upper = vecmax(hold_gap*below - 10*above)
let hold_lower = vecmax(-hold_gap*above - 10*below)
let read_mv = 1000*(read_upper + read_lower - abs(read_upper - read_lower))/2/1.41421356
let hold_mv = 1000*(hold_upper + hold_lower - abs(hold_upper - hold_lower))/2/1.41421356
print read_mv
print hold_mv
.endc
.end
