* gadrix leakage_point (design review D2; a make target, not a row): the operating point at one
* ==================================================================================================
* leakage_point.sp: the operating point at one leakage
* ==================================================================================================
* leakage, given by signoff's --at ileak=...; CSAIN - CSAOUT, or no value where the channel has no
* DC operating point (the leakage above Rf's saturation current)
.param vdd=3.3 cdet=10p ileak=1n ibias=10u qin=0 tq=2u
.include benches/lib/fixture.spice
.include benches/lib/tester_idle.spice
.include ip/csa.spice
.include ip/shaper.spice
.include ip/gadrix.spice
.include benches/lib/channel.spice
.control
op
let dv = (v(csain) - v(xdut.csaout)) * 1e3
let il = @ileak[dc] * 1e9
echo "leakage_na = $&il"
echo "csain_minus_csaout_mv = $&dv"
.endc
.end
