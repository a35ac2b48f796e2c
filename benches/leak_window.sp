* gadrix leak_window bench
* ==================================================================================================
* leak_window.sp: the leakage that the channel's DC point holds
* ==================================================================================================
.param vdd=3.3 cdet=10p ileak=1n ibias=10u qin=0 tq=2u
.include benches/lib/fixture.spice
.include benches/lib/tester_idle.spice
.include ip/csa.spice
.include ip/shaper.spice
.include ip/gadrix.spice
.include benches/lib/channel.spice
.control
set wr_singlescale
set wr_vecnames

*** rest at 1 nA
op
let rest_mv = (v(csain) - v(xdut.csaout)) * 1e3
echo "rest_csain_minus_csaout_mv = $&rest_mv"

*** leakage up from the rest
* The sweep stops where the DC continuation finds no point, and that last point is taken as the
* limit. The planned end is echoed first, so that a stopped sweep can be told from a full one.
echo "sweep_end_na = 40"
dc ileak 1n 40n 1n
let dv = v(csain) - v(xdut.csaout)
wrdata leak_window.dat dv
.endc
.end
