* cell_vtc   hold transfer curves of bitcell9t for the second HSNM method
* ------------------------------------------------------------------
* cell_vtc.sp   plain hold transfer curves of bitcell9t
* ------------------------------------------------------------------

.param vdd=0.4

vsup sup 0 {vdd}
vx vx 0 0

* Q forced in one instance, QB forced in the other
xca 0 0 0 0 sup 0 0 sup 0 vx qbca bitcell9t
xcb 0 0 0 0 sup 0 0 sup 0 qcb vx bitcell9t

.control
set num_threads=1
set noaskquit
op
let supply = v(sup)
set supply = $&supply
dc vx 0 $supply 1m
wrdata vtc_hold.txt v(qbca) v(qcb)
let points = length(v(vx))
print points
.endc

.end
