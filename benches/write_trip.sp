* write_trip   static write trip of bitcell9t by bisection on WWL
* ------------------------------------------------------------------
* write_trip.sp   static write trip of bitcell9t
* ------------------------------------------------------------------

.param vdd=0.4

vsup sup 0 {vdd}

* ---------------------------- write -------------------------------
* Writing one pulls Q low through M6 and M7, writing zero pulls QB low
* through M5 and M7. Each sense has its own WWL level, held from the
* start of every transient.

vwwl1 wwl1 0 0
vwwl0 wwl0 0 0
vdd_w vdd_w 0 {vdd}
xw1 wwl1 0 vdd_w 0 vdd_w 0 0 vdd_w 0 qw1 qbw1 bitcell9t
xw0 wwl0 vdd_w 0 0 vdd_w 0 0 vdd_w 0 qw0 qbw0 bitcell9t
.ic v(qw1)={vdd} v(qbw1)=0 v(qw0)=0 v(qbw0)={vdd}

.control
set num_threads=1
set noaskquit

* ----------------------------- limits -----------------------------
* A level just above the trip holds the cell near the saddle for a
* long time before it flips, and a cell that has not flipped by the
* end of the settle time counts as holding. At tt a settle time of
* 0.5 ms already gives the same trip as 5 ms.

set settle = 2m
set resolution = 0.001

op
let supply = v(sup)
set supply = $&supply
let top = 2 * $supply
set top = $&top
let undecided = $supply / 4
set undecided = $&undecided

* ------------------------- one level each -------------------------
* Both senses run in one transient. A final Q - QB of the written
* sense below a quarter of VDD is a cell still in transit, which
* voids the run.

alter vwwl1 dc = 0
alter vwwl0 dc = 0
tran 1u $settle
let last = length(time) - 1
let end_w1 = v(qw1)[last] - v(qbw1)[last]
let end_w0 = v(qbw0)[last] - v(qw0)[last]
if abs(end_w1) < $undecided | abs(end_w0) < $undecided
  echo "error: write trip undecided with WWL low"
end
if end_w1 < 0 | end_w0 < 0
  echo "error: the cell does not hold its state with WWL low"
end

alter vwwl1 dc = $top
alter vwwl0 dc = $top
tran 1u $settle
let last = length(time) - 1
let end_w1 = v(qw1)[last] - v(qbw1)[last]
let end_w0 = v(qbw0)[last] - v(qw0)[last]
if abs(end_w1) < $undecided | abs(end_w0) < $undecided
  echo "error: write trip undecided with WWL at 2 VDD"
end
let flipped_w1 = end_w1 lt 0
let flipped_w0 = end_w0 lt 0
let both = flipped_w1 * flipped_w0
set write_flipped = $&both

* --------------------------- bisection ----------------------------
* A sense that does not flip at 2 VDD keeps a trip of 2 VDD.

set low_w1 = 0
set high_w1 = $top
set low_w0 = 0
set high_w0 = $top
if flipped_w1 < 0.5
  set low_w1 = $top
end
if flipped_w0 < 0.5
  set low_w0 = $top
end
let width = $high_w1 - $low_w1
let width_w0 = $high_w0 - $low_w0
if width_w0 > width
  let width = width_w0
end
set steps = 0
set most_steps = 16
while width > $resolution
  if $steps >= $most_steps
    echo "error: write trip not bracketed to $resolution V in $most_steps steps"
    break
  end
  let middle_w1 = ($low_w1 + $high_w1) / 2
  let middle_w0 = ($low_w0 + $high_w0) / 2
  set level_w1 = $&middle_w1
  set level_w0 = $&middle_w0
  alter vwwl1 dc = $level_w1
  alter vwwl0 dc = $level_w0
  tran 1u $settle
  let last = length(time) - 1
  let end_w1 = v(qw1)[last] - v(qbw1)[last]
  let end_w0 = v(qbw0)[last] - v(qw0)[last]
  if abs(end_w1) < $undecided | abs(end_w0) < $undecided
    echo "error: write trip undecided at WWL $level_w1 V and $level_w0 V"
  end
  if end_w1 < 0
    set high_w1 = $level_w1
  else
    set low_w1 = $level_w1
  end
  if end_w0 < 0
    set high_w0 = $level_w0
  else
    set low_w0 = $level_w0
  end
  let width = $high_w1 - $low_w1
  let width_w0 = $high_w0 - $low_w0
  if width_w0 > width
    let width = width_w0
  end
  let count = $steps + 1
  set steps = $&count
end

* ---------------------------- results -----------------------------

let trip_w1_mv = ($low_w1 + $high_w1) / 2 * 1000
let trip_w0_mv = ($low_w0 + $high_w0) / 2 * 1000
let write_trip_mv = trip_w1_mv
if trip_w0_mv > trip_w1_mv
  let write_trip_mv = trip_w0_mv
end
let write_margin_mv = $supply * 1000 - write_trip_mv
let write_margin_w1_mv = $supply * 1000 - trip_w1_mv
let write_margin_w0_mv = $supply * 1000 - trip_w0_mv
let write_flipped = $write_flipped
let steps = $steps
print write_margin_mv write_margin_w1_mv write_margin_w0_mv write_flipped
print trip_w1_mv trip_w0_mv steps
.endc

.end
