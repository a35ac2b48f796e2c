* gadrix VDDD-good detector
* ==================================================================================================
* vddd_good.sp: GOOD's trips on a slow VDDD ramp; GOOD while VDD ramps
* ==================================================================================================
.param vdd=3.3 vddd=1.2
.include ip/vddd_good.spice

*** supplies
* VDD flat until a run alters it; VDDD through 10 ohm, 0 to {vddd} and back over 2 ms
VDD    vdd   0 dc {vdd} pwl(0 {vdd} 1 {vdd})
VDDD   vddds 0 dc 0 pwl(0 0 1m {vddd} 1.2m {vddd} 2.2m 0)
RVDDD  vddds vddd 10

*** detector
XGOOD  vddd  good vdd 0 vddd_good
* GOOD's load: the gates of two hold gates, ~10 fF
CGOOD  good  0    10f

.control
let vdd_v = @vdd[dc]
let vh = vdd_v / 2

* slow VDDD ramp
tran 0.2u 2.2m 0 0.2u
meas tran good_rise find v(vddd) when v(good)=$&vh rise=1
meas tran good_fall find v(vddd) when v(good)=$&vh fall=1
let hysteresis = (good_rise - good_fall) * 1e3
echo "vddd_good_rise_v = $&good_rise"
echo "vddd_good_fall_v = $&good_fall"
echo "vddd_good_hysteresis_mv = $&hysteresis"

* VDD ramps with VDDD at 0, in 10 us and in 1 us
alter @vddd[pwl] = [ 0 0 1 0 ]
alter @vdd[pwl] = [ 0 0 10u $&vdd_v 1 $&vdd_v ]
tran 2n 20u 0 2n
meas tran off_slow max v(good)
set off_slow_v = $&off_slow
alter @vdd[pwl] = [ 0 0 1u $&vdd_v 1 $&vdd_v ]
tran 0.5n 5u 0 0.5n
meas tran off_fast max v(good)
* the first run's figure is kept as a variable: its plot is gone
let off_max = max($off_slow_v, off_fast)
echo "good_off_max_v = $&off_max"
.endc
.end
