* cell_static   static margins, read current and leakage of bitcell9t
* ------------------------------------------------------------------
* cell_static.sp   static figures of bitcell9t
* ------------------------------------------------------------------

.param vdd=0.4
.param rbl_end=0.15

* ---------------------------- supply ------------------------------

vsup sup 0 {vdd}

* ------------------ butterfly, rotated coordinates ----------------
* Each forced node is driven so that (Q - QB) / sqrt(2) equals v(u).
* The loop through the cell's inverter is negative feedback. A forced
* node below ground turns the write pair on and gives a second, false
* solution, so the drive is clamped to the rails, and points where a
* forced node sits on a rail are left out of the margin.

vu u 0 0

* hold, footers low
vdd_h vdd_h 0 {vdd}
vrbl_h rbl_h 0 {vdd}
xha 0 0 0 0 rbl_h 0 0 vdd_h 0 qha qbha bitcell9t
bqha qha 0 v = max(0, min(v(vdd_h), {sqrt(2)} * v(u) + v(qbha)))
xhb 0 0 0 0 rbl_h 0 0 vdd_h 0 qhb qbhb bitcell9t
bqbhb qbhb 0 v = max(0, min(v(vdd_h), v(qhb) - {sqrt(2)} * v(u)))

* standby, footers at VDD
vdd_s vdd_s 0 {vdd}
xsa 0 0 0 0 vdd_s vdd_s vdd_s vdd_s 0 qsa qbsa bitcell9t
bqsa qsa 0 v = max(0, min(v(vdd_s), {sqrt(2)} * v(u) + v(qbsa)))
xsb 0 0 0 0 vdd_s vdd_s vdd_s vdd_s 0 qsb qbsb bitcell9t
bqbsb qbsb 0 v = max(0, min(v(vdd_s), v(qsb) - {sqrt(2)} * v(u)))

* ---------------------------- write -------------------------------
* Writing one pulls Q low through M6 and M7, writing zero pulls QB low
* through M5 and M7. WWL ramps from the held state to 2 VDD over 400 ms.
* Near the trip the cell leaves its saddle slowly, so a 40 ms ramp read
* the trip 10 mV late at tt, and 400 ms reads it within 1 mV of the
* bisection of write_trip.sp. A DC sweep of WWL is not used, because the
* solver can land on the metastable point of a bistable cell and report
* a false trip.

.param ramp=400m
vwwl wwl 0 pwl(0 0 10u 0 {10u + ramp} {2 * vdd})
vdd_w vdd_w 0 {vdd}
xw1 wwl 0 vdd_w 0 vdd_w 0 0 vdd_w 0 qw1 qbw1 bitcell9t
xw0 wwl vdd_w 0 0 vdd_w 0 0 vdd_w 0 qw0 qbw0 bitcell9t
.ic v(qw1)={vdd} v(qbw1)=0 v(qw0)=0 v(qbw0)={vdd}

* ------------------------- write settling -------------------------
* Writing one in xws1 and zero in xws0, on a supply of their own. The
* pull-ups carry picoamperes, so the node that rises takes tens to
* hundreds of microseconds to reach VDD, and M9 passes only part of
* its current until then. WWL is held for 20 us at half the supply,
* the write pulse of the column, with 1 us edges. A 10 ns fall couples
* the tail node X below ground through M7, and it pulled the high node
* of an extracted cell with 2.00/1.00 um write devices 11 mV down at
* tt, which a row driver at 0.4 V, whose edges take microseconds, does
* not. The trace ends 400 us after the rise of WWL, eight times the
* 50 us bound, to keep the added run time to a few seconds. A node
* still short of VDD then reads this ceiling in write_settle.tcl.
*
* WWL stays low through the write-trip ramp and is given its pulse by
* alter before the second transient. A write inside the first one
* moved rbl_edge_counts by 0.012 count and write_margin_mv by 1 mV.

.param write_pulse=20u
.param write_edge=1u
.csparam wwl_high={1u + write_edge}
.csparam wwl_fall={1u + write_pulse}
.csparam settle_end=401u
vwwl_ws wwl_ws 0 pwl(0 0 1u 0)
vdd_ws vdd_ws 0 {vdd}
xws1 wwl_ws 0 vdd_ws 0 vdd_ws 0 0 vdd_ws 0 qws1 qbws1 bitcell9t
xws0 wwl_ws vdd_ws 0 0 vdd_ws 0 0 vdd_ws 0 qws0 qbws0 bitcell9t
.ic v(qws1)={vdd} v(qbws1)=0 v(qws0)=0 v(qbws0)={vdd}

* ---------------------- weight-zero charge share ------------------
* A row with input one and weight zero must leave RBL alone during the
* window. Y starts at VSS and RBL floats on its share of a 25 fF column
* bitline. RWL is high for 250 ns, about the replica window at tt, and
* the move is read 10 ns after RWL has fallen, in counts of 250 mV / 16.
* The fall drives Y about 150 mV below VSS through M8, so M9 then draws
* RBL down for microseconds. That tail is printed as rbl_edge_counts,
* 2 us after the fall, and is not part of the window.

.param share_cap=1.5625f
vdd_c vdd_c 0 {vdd}
vrwl_c rwl_c 0 pwl(0 0 1u 0 1.01u {vdd} 1.26u {vdd} 1.27u 0)
vq_c qc 0 {vdd}
vqb_c qbc 0 0
crbl_c rbl_c 0 {share_cap}
xc 0 0 0 rwl_c rbl_c 0 0 vdd_c 0 qc qbc bitcell9t
.ic v(rbl_c)={vdd} v(xc.y)=0

* -------------------------- read current --------------------------

vdd_r vdd_r 0 {vdd}
vrbl_r1 rbl_r1 0 {vdd}
vrbl_r2 rbl_r2 0 {rbl_end}
xr1 0 0 0 vdd_r rbl_r1 0 0 vdd_r 0 0 vdd_r bitcell9t
xr2 0 0 0 vdd_r rbl_r2 0 0 vdd_r 0 0 vdd_r bitcell9t

* ---------------------------- leakage -----------------------------
* Every source at VDD potential is a supply of its own, so the cell's
* total draw is the sum of the currents that they deliver. The stored
* value is held by sources on Q and QB, and the one at VDD is summed.

vdd_l1h dl1h 0 {vdd}
vrbl_l1h rl1h 0 {vdd}
vq_l1h ql1h 0 0
vqb_l1h qbl1h 0 {vdd}
xl1h 0 0 0 0 rl1h 0 0 dl1h 0 ql1h qbl1h bitcell9t
vdd_l0h dl0h 0 {vdd}
vrbl_l0h rl0h 0 {vdd}
vq_l0h ql0h 0 {vdd}
vqb_l0h qbl0h 0 0
xl0h 0 0 0 0 rl0h 0 0 dl0h 0 ql0h qbl0h bitcell9t
vdd_l1s dl1s 0 {vdd}
vrbl_l1s rl1s 0 {vdd}
vftr_l1s fl1s 0 {vdd}
vq_l1s ql1s 0 0
vqb_l1s qbl1s 0 {vdd}
xl1s 0 0 0 0 rl1s fl1s fl1s dl1s 0 ql1s qbl1s bitcell9t
vdd_l0s dl0s 0 {vdd}
vrbl_l0s rl0s 0 {vdd}
vftr_l0s fl0s 0 {vdd}
vq_l0s ql0s 0 {vdd}
vqb_l0s qbl0s 0 0
xl0s 0 0 0 0 rl0s fl0s fl0s dl0s 0 ql0s qbl0s bitcell9t

.control
set num_threads=1
set noaskquit

* ------------------------ operating point -------------------------
* Each analysis opens a new plot, so scalars that later steps need are
* carried in shell variables.

op
let supply = v(sup)
set supply = $&supply
let read_current_na = -i(vrbl_r1) * 1e9
let read_current_end_na = -i(vrbl_r2) * 1e9
let leak_w1_hold_na = -(i(vdd_l1h) + i(vrbl_l1h) + i(vqb_l1h)) * 1e9
let leak_w0_hold_na = -(i(vdd_l0h) + i(vrbl_l0h) + i(vq_l0h)) * 1e9
let leak_w1_standby_na = -(i(vdd_l1s) + i(vrbl_l1s) + i(vftr_l1s) + i(vqb_l1s)) * 1e9
let leak_w0_standby_na = -(i(vdd_l0s) + i(vrbl_l0s) + i(vftr_l0s) + i(vq_l0s)) * 1e9
let leakage_na = leak_w1_hold_na
if leak_w0_hold_na > leakage_na
  let leakage_na = leak_w0_hold_na
end
if leak_w1_standby_na > leakage_na
  let leakage_na = leak_w1_standby_na
end
if leak_w0_standby_na > leakage_na
  let leakage_na = leak_w0_standby_na
end
print read_current_na read_current_end_na
print leakage_na leak_w1_hold_na leak_w0_hold_na leak_w1_standby_na leak_w0_standby_na
* The footers at VSS (hold) and at VDD (standby) as figures of their
* own, each the larger of its two stored values. leakage_na stays the
* worst of all four.
let leakage_hold_na = leak_w1_hold_na
if leak_w0_hold_na > leakage_hold_na
  let leakage_hold_na = leak_w0_hold_na
end
let leakage_standby_na = leak_w1_standby_na
if leak_w0_standby_na > leakage_standby_na
  let leakage_standby_na = leak_w0_standby_na
end
print leakage_hold_na leakage_standby_na

* ------------------------ hold margins ----------------------------
* The side of the largest square in a lobe is half the largest gap of
* (Q + QB) between the two curves at one value of Q - QB. In the lobe
* of Q low the curve with Q forced lies outside the other, and in the
* lobe of Q high inside it. A closed lobe has no gap of that sense, so
* it reads zero even where the curves part without crossing again.

let uend = $supply / sqrt(2)
let ustart = -uend
let ustep = $supply / 100
dc vu $&ustart $&uend $&ustep
let rail = 1e-6
let left = v(u) lt 0
let right = v(u) gt 0
let inside_h = (v(qha) gt rail) * (v(qha) lt v(vdd_h) - rail) * (v(qbhb) gt rail) * (v(qbhb) lt v(vdd_h) - rail)
let inside_s = (v(qsa) gt rail) * (v(qsa) lt v(vdd_s) - rail) * (v(qbsb) gt rail) * (v(qbsb) lt v(vdd_s) - rail)
let gap_h = inside_h * (v(qha) + v(qbha) - v(qhb) - v(qbhb)) / 2
let gap_s = inside_s * (v(qsa) + v(qbsa) - v(qsb) - v(qbsb)) / 2
let lobe_h1 = vecmax(left * gap_h) * 1000
let lobe_h2 = vecmax(-right * gap_h) * 1000
let lobe_s1 = vecmax(left * gap_s) * 1000
let lobe_s2 = vecmax(-right * gap_s) * 1000
let hsnm_hold_mv = lobe_h1
if lobe_h2 < hsnm_hold_mv
  let hsnm_hold_mv = lobe_h2
end
let hsnm_standby_mv = lobe_s1
if lobe_s2 < hsnm_standby_mv
  let hsnm_standby_mv = lobe_s2
end
let hsnm_mv = hsnm_hold_mv
if hsnm_standby_mv < hsnm_mv
  let hsnm_mv = hsnm_standby_mv
end
print hsnm_mv hsnm_hold_mv hsnm_standby_mv
* The curves go into the run folder for doc/butterfly.tcl: v(u), then
* both instances' Q and QB, then the supply that bounds the forced nodes.
set wr_singlescale
set wr_vecnames
wrdata butterfly_hold.txt v(qha) v(qbha) v(qhb) v(qbhb) v(vdd_h)
wrdata butterfly_standby.txt v(qsa) v(qbsa) v(qsb) v(qbsb) v(vdd_s)
unset wr_singlescale
unset wr_vecnames

* ------------------------- write trip -----------------------------
* The state holds until the trip, so the samples of the written sense
* are counted to find it. A cell that has not flipped by 2 VDD reports
* a trip of 2 VDD, so the margin reads -VDD and write_flipped flags it.

tran 1m 400.02m
meas tran share_before find v(rbl_c) at=0.99u
meas tran share_after find v(rbl_c) at=1.28u
meas tran share_tail find v(rbl_c) at=3.27u
let rbl_share_counts = abs(share_after - share_before) * 1000 / 15.625
let rbl_edge_counts = abs(share_tail - share_before) * 1000 / 15.625
print rbl_share_counts rbl_edge_counts
let wwl_level = v(wwl)
let count = length(wwl_level)
let diff_w1 = v(qw1) - v(qbw1)
let diff_w0 = v(qbw0) - v(qw0)
let before_w1 = mean(diff_w1 gt 0) * count
let before_w0 = mean(diff_w0 gt 0) * count
let trip_w1 = 2 * $supply
let trip_w0 = 2 * $supply
let write_flipped = 1
if before_w1 < count - 0.5
  let k = before_w1
  let trip_w1 = wwl_level[k-1] + (wwl_level[k] - wwl_level[k-1]) * diff_w1[k-1] / (diff_w1[k-1] - diff_w1[k])
else
  let write_flipped = 0
end
if before_w0 < count - 0.5
  let k = before_w0
  let trip_w0 = wwl_level[k-1] + (wwl_level[k] - wwl_level[k-1]) * diff_w0[k-1] / (diff_w0[k-1] - diff_w0[k])
else
  let write_flipped = 0
end
let write_trip_mv = trip_w1 * 1000
if trip_w0 > trip_w1
  let write_trip_mv = trip_w0 * 1000
end
let write_margin_mv = $supply * 1000 - write_trip_mv
let write_margin_w1_mv = ($supply - trip_w1) * 1000
let write_margin_w0_mv = ($supply - trip_w0) * 1000
print write_margin_mv write_margin_w1_mv write_margin_w0_mv write_flipped

* ------------------------- write settling -------------------------
* The trace holds time, WWL, Q and QB of writing one, Q and QB of
* writing zero, and the supply of the two cells.

let wwl_low = wwl_fall + wwl_high - 1u
alter @vwwl_ws[pwl] = [ 0 0 1u 0 $&wwl_high $supply $&wwl_fall $supply $&wwl_low 0 ]
tran 0.1u $&settle_end 0 0.1u
set wr_singlescale
set wr_vecnames
wrdata write_settle.txt v(wwl_ws) v(qws1) v(qbws1) v(qws0) v(qbws0) v(vdd_ws)
unset wr_singlescale
unset wr_vecnames

* ---------------------- data retention voltage --------------------
* Bisection on the hold supply to 4 mV. Both lobes count as open while
* each holds a square above 1 mV.

set drv_low = 0.02
set drv_high = $supply
let width = $drv_high - $drv_low
while width > 0.004
  let middle = ($drv_low + $drv_high) / 2
  set drv_mid = $&middle
  alter vdd_h dc = $drv_mid
  alter vrbl_h dc = $drv_mid
  let uend = $drv_mid / sqrt(2)
  let ustart = -uend
  let ustep = $drv_mid / 20
  dc vu $&ustart $&uend $&ustep
  let inside = (v(qha) gt 1e-6) * (v(qha) lt v(vdd_h) - 1e-6) * (v(qbhb) gt 1e-6) * (v(qbhb) lt v(vdd_h) - 1e-6)
  let gap = inside * (v(qha) + v(qbha) - v(qhb) - v(qbhb)) / 2
  let lobe1 = vecmax((v(u) lt 0) * gap)
  let lobe2 = vecmax(-(v(u) gt 0) * gap)
  if lobe1 > 0.001 & lobe2 > 0.001
    set drv_high = $drv_mid
  else
    set drv_low = $drv_mid
  end
  let width = $drv_high - $drv_low
end
let drv_mv = $drv_high * 1000
print drv_mv
.endc

.end
