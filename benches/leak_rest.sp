* gadrix leak_rest bench
* ==================================================================================================
* leak_rest.sp: OUT's rest level over the leakage range
* ==================================================================================================
.param vdd=3.3 cdet=10p ileak=1n ibias=10u qin=0 tq=2u
.include benches/lib/fixture.spice
.include benches/lib/tester_idle.spice
.include ip/csa.spice
.include ip/shaper.spice
.include ip/gadrix.spice
.include benches/lib/channel.spice
.control
* The threshold is trimmed at 1 nA, and its reference does not see the leakage, so OUT's rest is
* compared with its level at 1 nA. The charge divides by the gain row's lower limit, 17 mV/fC, so
* that it is not understated. Each level is checked against the channel's rest (CSAIN - CSAOUT
* within 60 mV, SH1 within 50 mV of VREF1). The test is written as if-else so that a NaN fails it.

*** rest at 1 nA
alter ileak dc = 1n
op
if abs(v(csain) - v(xdut.csaout)) < 60m & abs(v(xdut.xcore.sh1) - v(xdut.xcore.vref1)) < 50m
else
  set off_rest = 1n
end
let out_1 = v(out)
let dv_1 = (v(csain) - v(xdut.csaout)) * 1e3
let sink_1 = @n.xdut.xcore.xlc.xms.nsg13_hv_nmos[ids] * 1e9
set out_1na = $&out_1
set rest_plot = $curplot
set rest_1na = $&dv_1
set sink_1na = $&sink_1

*** no leakage
alter ileak dc = 0
op
if abs(v(csain) - v(xdut.csaout)) < 60m & abs(v(xdut.xcore.sh1) - v(xdut.xcore.vref1)) < 50m
else
  set off_rest = 0
end
let out_0 = v(out)
let dv_0 = (v(csain) - v(xdut.csaout)) * 1e3
let sink_0 = @n.xdut.xcore.xlc.xms.nsg13_hv_nmos[ids] * 1e9
let move_0 = abs(v(out) - {$rest_plot}.out_1) * 1e3
set out_0na = $&out_0
set move_0na = $&move_0
set rest_0na = $&dv_0
set sink_0na = $&sink_0

*** 0.1 nA
alter ileak dc = 0.1n
op
if abs(v(csain) - v(xdut.csaout)) < 60m & abs(v(xdut.xcore.sh1) - v(xdut.xcore.vref1)) < 50m
else
  set off_rest = 0.1n
end
let out_01 = v(out)
let dv_01 = (v(csain) - v(xdut.csaout)) * 1e3
let move_01 = abs(v(out) - {$rest_plot}.out_1) * 1e3
set out_01na = $&out_01
set move_01na = $&move_01
set rest_01na = $&dv_01

*** 10 nA
alter ileak dc = 10n
op
if abs(v(csain) - v(xdut.csaout)) < 60m & abs(v(xdut.xcore.sh1) - v(xdut.xcore.vref1)) < 50m
else
  set off_rest = 10n
end
let out_10 = v(out)
let dv_10 = (v(csain) - v(xdut.csaout)) * 1e3
let sink_10 = @n.xdut.xcore.xlc.xms.nsg13_hv_nmos[ids] * 1e9
let move_10 = abs(v(out) - {$rest_plot}.out_1) * 1e3
set out_10na = $&out_10
set move_10na = $&move_10
set rest_10na = $&dv_10
set sink_10na = $&sink_10

*** figures
let move = $move_0na
if $move_01na > move
  let move = $move_01na
end
if $move_10na > move
  let move = $move_10na
end
let move_fc = move / 17

* A point that ngspice reached only by its cut transient fallback lies far from the rest, and
* then no figure is printed, so that the row fails
if $?off_rest
  echo "leak_rest: the operating point at $off_rest leakage is off the channel's rest"
  quit 1
end
echo "out_1na_v = $out_1na"
echo "out_0na_v = $out_0na"
echo "out_0p1na_v = $out_01na"
echo "out_10na_v = $out_10na"
echo "csain_minus_csaout_1na_mv = $rest_1na"
echo "csain_minus_csaout_0na_mv = $rest_0na"
echo "csain_minus_csaout_0p1na_mv = $rest_01na"
echo "csain_minus_csaout_10na_mv = $rest_10na"
echo "sink_1na_na = $sink_1na"
echo "sink_10na_na = $sink_10na"
echo "sink_min_na = $sink_0na"
echo "rest_move_mv = $&move"
echo "rest_move_fc = $&move_fc"
.endc
.end
