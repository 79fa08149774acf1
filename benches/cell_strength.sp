* cell_strength   pull-down and pull-up currents of bitcell9t
* ------------------------------------------------------------------
* cell_strength.sp   n and p strength of the cell at a corner
* ------------------------------------------------------------------
* Used by signoff/crossings.toml only, to give the strength of each
* crossing against tt. Q and QB are held by sources.
*   pull-down: Q = QB = VDD, so M1 has |Vgs| = |Vds| = VDD and M2 none
*   pull-up:   Q = QB = 0, so M2 has |Vgs| = |Vds| = VDD and M1 none
* The write and read devices sit off with their gates at VSS, and what
* they pass is part of the figure, as in the cell.

.param vdd=0.4

vdd_n dn 0 {vdd}
vq_n qn 0 {vdd}
vqb_n qbn 0 {vdd}
xn 0 0 0 0 0 0 0 dn 0 qn qbn bitcell9t

vdd_p dp 0 {vdd}
vq_p qp 0 0
vqb_p qbp 0 0
xp 0 0 0 0 0 0 0 dp 0 qp qbp bitcell9t

.control
set num_threads=1
set noaskquit
op
let pulldown_na = -i(vq_n) * 1e9
let pullup_na = i(vq_p) * 1e9
let up_to_down = pullup_na / pulldown_na
print pulldown_na pullup_na up_to_down
.endc

.end
