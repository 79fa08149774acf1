* counter   down-counter of cim_converter clocked from the bench through every state
* ------------------------------------------------------------------
* counter.sp   128 falling CK edges into the counter of cim_converter
* ------------------------------------------------------------------
* CONV is held low, so the ring rests and the CK source overrides its
* few nA of pull-up. START presets 127, and each falling CK edge after
* it takes one off, down to 0 and round to 127 again.
*
* The bench runs with the integration of the column deck, ngspice's
* default with a largest step of 0.5 us. With this bench's earlier
* step of 3 us, which spans the ripple through a bit, the default read
* up to 113 of the 129 codes wrong on a counter that counts correctly.
* reference=1 runs gear with chgtol at 1e-18 C and a tenth of the step.

.param vdd=0.4
* half a period is 1.3 times the 23 us ripple from CK to D6 at ss
.param period=60u
.param edge=50n
.param preset=10u
.csparam stop={preset + period / 2 + 128 * period}
.csparam grid={period / 40}
.param largest_step=0.5u
.param reference=0
.csparam largest={largest_step} reference={reference}

* ---------------------------- sources -----------------------------

vsup   vdd    0  {vdd}
vrbl   rbl    0  {vdd}
vstart start  0  pulse(0 {vdd} {edge} {edge} {edge} {preset - 2 * edge} 1)
vck    ck     0  pulse({vdd} 0 {preset + period / 2} {edge} {edge} {period / 2 - edge} {period})

* ---------------------------- converter ---------------------------

xdut rbl 0 start 0 ck trip d0 d1 d2 d3 d4 d5 d6 vdd 0 cim_converter

.control
set num_threads=1
set noaskquit
set wr_singlescale
set wr_vecnames

* --------------------------- transient ----------------------------

let step = largest
if reference > 0.5
  option method=gear chgtol=1e-18
  let step = largest / 10
end
tran $&grid $&stop 0 $&step

* ----------------------------- traces -----------------------------
* on the grid of the tran step, so that time always rises in the file

linearize v(ck) v(start) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(vdd)
wrdata counter.txt v(ck) v(start) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(vdd)
.endc

.end
