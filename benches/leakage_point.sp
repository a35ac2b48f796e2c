* gadrix leakage_point bench (design review D2)
* ==================================================================================================
* leakage_point.sp: the operating point at one leakage
* ==================================================================================================
.param vdd=3.3 cdet=10p ileak=1n ibias=10u qin=0 tq=2u
.include benches/lib/fixture.spice
.include benches/lib/tester_idle.spice
.include ip/csa.spice
.include ip/shaper.spice
.include ip/gadrix.spice
.include benches/lib/channel.spice
.control
* ileak comes from signoff's --at. Above Rf's saturation current the channel has no DC operating
* point, and the run gives no value.
op
let dv = (v(csain) - v(xdut.csaout)) * 1e3
let il = @ileak[dc] * 1e9
echo "leakage_na = $&il"
echo "csain_minus_csaout_mv = $&dv"
.endc
.end
