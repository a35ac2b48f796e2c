* gadrix vref1_level bench
* ==================================================================================================
* vref1_level.sp: the replica's VREF1 against the CSA input level
* ==================================================================================================
.param vdd=3.3 cdet=10p ileak=1n ibias=10u qin=0 tq=2u
.include benches/lib/fixture.spice
.include benches/lib/tester_idle.spice
.include ip/csa.spice
.include ip/shaper.spice
.include ip/gadrix.spice
.include benches/lib/channel.spice
.control
op
let dv = (v(xdut.xcore.vref1) - v(csain)) * 1e3
let sum1 = (v(xdut.xcore.xsh.sum1) - v(csain)) * 1e3
let rest = (v(csain) - v(xdut.csaout)) * 1e3
echo "vref1_minus_csain_mv = $&dv"
echo "sum1_minus_csain_mv = $&sum1"
echo "csain_minus_csaout_mv = $&rest"
.endc
.end
