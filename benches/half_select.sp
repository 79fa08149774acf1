* half_select   32 writes through the column mux into a 2 x 4 array of bitcell9t
* ------------------------------------------------------------------
* half_select.sp   half-select disturb of a row written through
*                  write_mux4 and wwl_driver
* ------------------------------------------------------------------
* The write window is 100 us, because at 0.4 V the pull-ups carry
* picoamperes. At ss the row driver takes WWL to 99% of VDD in 11 us,
* an ideal WWL pulse of 20 us writes the cell where one of 10 us does
* not, and a written cell is still short of the rails at the end of its
* cycle, although past the trip.
*
* The traces are written on a 1 us grid for benches/half_select.tcl.
* disturb_meas_mv is the same least difference found by vecmin on the
* simulator's own time points, as a check of the script. A 1 us step
* read disturb_mv 2.6 mV below a run at 0.1 us and reltol 1e-4 (362.4
* against 365.0 mV, extracted, tt), with the same counts, in 9 s
* against 39 s on one core.

.param vdd=0.4
.param period=200u
.param edge=100n
.param cycles=32
.csparam stop={cycles * period}

* ---------------------------- sources -----------------------------

vsup vdd 0 {vdd}
vrbl rbl 0 {vdd}
vclk clk 0 pulse(0 {vdd} {period / 4} {edge} {edge} {period / 2 - edge} {period})
vdata d 0 pulse({vdd} 0 {period} {edge} {edge} {period - edge} {2 * period})
vsel0 sel0 0 0
vsel1 sel1 0 {vdd}
vsel2 sel2 0 0
vsel3 sel3 0 0
vrow0 row0 0 {vdd}
vrow1 row1 0 0

* -------------------------- write path ----------------------------

xmux d sel0 sel1 sel2 sel3 wbl0 wblb0 wbl1 wblb1 wbl2 wblb2 wbl3 wblb3 vdd 0 write_mux4
xrow0 row0 clk wwl0 vdd 0 wwl_driver
xrow1 row1 clk wwl1 vdd 0 wwl_driver

* ----------------------------- array ------------------------------
* ports WWL WBL WBLB RWL RBL FTRR FTRW VDD VSS Q QB; RWL low, RBL at
* VDD, both footers at VSS

xr0c0 wwl0 wbl0 wblb0 0 rbl 0 0 vdd 0 q_r0c0 qb_r0c0 bitcell9t
xr0c1 wwl0 wbl1 wblb1 0 rbl 0 0 vdd 0 q_r0c1 qb_r0c1 bitcell9t
xr0c2 wwl0 wbl2 wblb2 0 rbl 0 0 vdd 0 q_r0c2 qb_r0c2 bitcell9t
xr0c3 wwl0 wbl3 wblb3 0 rbl 0 0 vdd 0 q_r0c3 qb_r0c3 bitcell9t
xr1c0 wwl1 wbl0 wblb0 0 rbl 0 0 vdd 0 q_r1c0 qb_r1c0 bitcell9t
xr1c1 wwl1 wbl1 wblb1 0 rbl 0 0 vdd 0 q_r1c1 qb_r1c1 bitcell9t
xr1c2 wwl1 wbl2 wblb2 0 rbl 0 0 vdd 0 q_r1c2 qb_r1c2 bitcell9t
xr1c3 wwl1 wbl3 wblb3 0 rbl 0 0 vdd 0 q_r1c3 qb_r1c3 bitcell9t

* The target r0c1 starts at weight 0, against the 1 of the first
* cycle. The others start at weights 1 0 1 in row 0 and 0 1 0 1 in
* row 1, so each mode holds cells of both states.
.ic v(q_r0c1)={vdd} v(qb_r0c1)=0
.ic v(q_r0c0)=0 v(qb_r0c0)={vdd} v(q_r0c2)={vdd} v(qb_r0c2)=0 v(q_r0c3)=0 v(qb_r0c3)={vdd}
.ic v(q_r1c0)={vdd} v(qb_r1c0)=0 v(q_r1c1)=0 v(qb_r1c1)={vdd}
.ic v(q_r1c2)={vdd} v(qb_r1c2)=0 v(q_r1c3)=0 v(qb_r1c3)={vdd}

.control
set num_threads=1
set noaskquit
set wr_singlescale

* --------------------------- transient ----------------------------

tran 1u $&stop

* ------------------------- second method --------------------------
* Least (Q - QB) times the sign of the initial state, over the 7 cells
* that are not written, on the simulator's own time points.

let d_r0c0 = v(qb_r0c0) - v(q_r0c0)
let d_r0c2 = v(q_r0c2) - v(qb_r0c2)
let d_r0c3 = v(qb_r0c3) - v(q_r0c3)
let d_r1c0 = v(q_r1c0) - v(qb_r1c0)
let d_r1c1 = v(qb_r1c1) - v(q_r1c1)
let d_r1c2 = v(q_r1c2) - v(qb_r1c2)
let d_r1c3 = v(qb_r1c3) - v(q_r1c3)
let least = vecmin(d_r0c0)
foreach cell d_r0c2 d_r0c3 d_r1c0 d_r1c1 d_r1c2 d_r1c3
  let this = vecmin($cell)
  if this < least
    let least = this
  end
end
let disturb_meas_mv = least * 1000
print disturb_meas_mv

* ----------------------------- traces -----------------------------
* time, clk, data, WWL of row 0, Q and QB of the target, then Q and
* QB of each other cell

linearize v(clk) v(d) v(wwl0) v(q_r0c1) v(qb_r0c1) v(q_r0c0) v(qb_r0c0) v(q_r0c2) v(qb_r0c2) v(q_r0c3) v(qb_r0c3) v(q_r1c0) v(qb_r1c0) v(q_r1c1) v(qb_r1c1) v(q_r1c2) v(qb_r1c2) v(q_r1c3) v(qb_r1c3)
wrdata half_select.txt v(clk) v(d) v(wwl0) v(q_r0c1) v(qb_r0c1) v(q_r0c0) v(qb_r0c0) v(q_r0c2) v(qb_r0c2) v(q_r0c3) v(qb_r0c3) v(q_r1c0) v(qb_r1c0) v(q_r1c1) v(qb_r1c1) v(q_r1c2) v(qb_r1c2) v(q_r1c3) v(qb_r1c3)
.endc

.end
