* converter testbench
* ------------------------------------------------------------------
* converter.sp   held RBL levels converted one count at a time
* ------------------------------------------------------------------

.param vdd=0.4
.param crbl=1.5p
.param count_step=15m

* Counts 0, 8 and 16 in CI; count_stride=1 converts all 17 counts.
.param count_stride=8

* reference=1 runs gear with chgtol at 1e-18 C and a tenth of the step.
.param reference=0
.csparam supply={vdd} rbl_cap={crbl} count_step={count_step} count_stride={count_stride}
.csparam reference={reference}

* ---------------------------- supplies ----------------------------

vvdd vdd 0 {vdd}

* ------------------------- held RBL level -------------------------

* The bench's own capacitor and switch stand in for RBL and its
* precharge, which are not part of the converter. The level source is
* set for each count before its transient.
crbl rbl 0 {crbl}
srbl rbl level hold 0 hold_switch
.model hold_switch sw vt={vdd/2} vh=0.05 ron=100 roff=1e18
vlevel level 0 dc {vdd}
vhold hold 0 pwl(0 {vdd} 15u {vdd} 16u 0)

* --------------------------- controls -----------------------------

vstart start 0 pwl(0 {vdd} 10u {vdd} 11u 0)
vconv conv 0 pwl(0 0 20u 0 21u {vdd})

* ------------------------------ cells -----------------------------

xdut rbl 0 start conv ck trip d0 d1 d2 d3 d4 d5 d6 vdd 0 cim_converter

* A copy of the comparator on its own supply, with its input ramped
* at about 0.6 of the converter's ramp at tt, gives the threshold and the
* crowbar current. A .dc sweep of the whole bench took a minute,
* because the counter's latches slowed every point. In a mismatch
* sample the copy has mismatch of its own, so there only the spread of
* the delays means anything.
vcopy_vdd copy_vdd 0 {vdd}
vcopy copy_in 0 pwl(0 0.2 800u 0)
xcopy copy_in copy_trip 0 copy_vdd 0 cim_comparator

* ---------------------------- analysis ----------------------------

.control
set num_threads=1
* Counts run from 16 down. Count 16 takes a fixed time, and the others
* stop from its ring period and ramp slope, because a stop that covers
* count 0 at ss left most of a run at tt with the ring at rest. Figures
* are kept in variables, since every transient starts a plot of its own.
let half = supply / 2
let launch = 20.5u
if reference > 0.5
  option method=gear chgtol=1e-18
end
echo "preset = 127" > converter.txt

let count = 16
while count >= 0
  let held = supply - count * count_step
  alter vlevel dc = $&held
  set count_name = "$&count"

  if count = 16
    let stop = 600u
    let largest_step = 0.4u
  else
    let stop = first_trip + 1.25 * (16 - count) * count_step / slope + 40u
    let largest_step = first_period / 20
  end
  if reference > 0.5
    let largest_step = largest_step / 10
  end
  tran 0.1u $&stop 0 $&largest_step

  * trip, delay past the threshold and code
  meas tran trip_time when v(trip)=$&half rise=1 td=$&launch
  let read = stop - 5u
  let code = 0
  let weight = 1
  foreach bit d0 d1 d2 d3 d4 d5 d6
    meas tran level_$bit find v($bit) at=$&read
    let code = code + weight * (level_$bit gt half)
    let weight = weight * 2
  end
  echo "code_{$count_name} = $&code" >> converter.txt
  echo "code_{$count_name} = $&code"

  if count = 16
    meas tran edge1 when v(ck)=$&half fall=1 td=$&launch
    meas tran edge2 when v(ck)=$&half fall=2 td=$&launch
    meas tran early find v(rbl) at=25u
    meas tran late find v(rbl) at=45u
    set first_period = "$&edge2 - $&edge1"
    set first_slope = "($&early - $&late) / 20u"
    set first_trip = "$&trip_time"
  end
  let first_period = $first_period
  let slope = $first_slope
  let first_trip = $first_trip

  if count = 0
    meas tran edge3 when v(ck)=$&half fall=3 td=$&launch
    meas tran edge13 when v(ck)=$&half fall=13 td=$&launch
    let ring_period_ns = (edge13 - edge3) / 10 * 1e9
    meas tran ramp_from when v(rbl)=0.35 fall=1 td=$&launch
    meas tran ramp_to when v(rbl)=0.25 fall=1 td=$&launch
    let ramp_na = 0.1 * rbl_cap / (ramp_to - ramp_from) * 1e9
    let conversion_us = (trip_time - launch) * 1e6
    meas tran rbl_trip find v(rbl) at=trip_time
    let comparator_mv = rbl_trip * 1000

    meas tran copy_time when v(copy_trip)=$&half rise=1
    meas tran threshold find v(copy_in) at=copy_time
    meas tran copy_current find i(vcopy_vdd) at=copy_time
    let threshold_mv = threshold * 1000
    let crowbar_na = -copy_current * 1e9
    set threshold = "$&threshold"
    echo "ring_period_ns = $&ring_period_ns"
    echo "ramp_na = $&ramp_na"
    echo "conversion_us = $&conversion_us"
    echo "comparator_mv = $&comparator_mv"
    echo "threshold_mv = $&threshold_mv"
    echo "crowbar_na = $&crowbar_na"
    echo "ring_period_ns = $&ring_period_ns" >> converter.txt
  end
  let count = count - count_stride
end

* delay past the threshold of every count, taken once count 0 has given
* the threshold; the loop runs on variables, which every plot sees
set count_name = 16
set run = 1
let stride = count_stride
set stride = "$&stride"
while $count_name >= 0
  setplot tran$run
  meas tran trip_time when v(trip)=$&half rise=1 td=$&launch
  meas tran cross_time when v(rbl)=$threshold fall=1 td=$&launch
  let delay = (trip_time - cross_time) * 1e9
  echo "delay_{$count_name}_ns = $&delay" >> converter.txt
  let next = $count_name - $stride
  set count_name = "$&next"
  let next = $run + 1
  set run = "$&next"
end
.endc

.end
