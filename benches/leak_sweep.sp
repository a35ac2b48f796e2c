* gadrix leak_sweep bench (design review D2)
* ==================================================================================================
* leak_sweep.sp: leakage sweep and recoveries after large hits
* ==================================================================================================
.param vdd=3.3 cdet=10p ileak=1n ibias=10u qin=50f tq=2u
.include benches/lib/fixture.spice
.include benches/lib/tester_idle.spice
.include ip/csa.spice
.include ip/shaper.spice
.include ip/gadrix.spice
.include benches/lib/channel.spice
.control
set wr_singlescale
set wr_vecnames
* recoveries after 50 fC and 500 fC
save v(csain) v(xdut.csaout) v(out)
tran 20n 200u 0 50n
wrdata recover_50.dat v(xdut.csaout) v(out)
alter @iq[pulse] = [ 0 50u 2u 1n 1n 9n 1 ]
tran 50n 1.5m 0 200n
wrdata recover_500.dat v(xdut.csaout) v(out)
* leakage down to 0 and up to 30 nA by DC continuation. The leakage_point bench takes one point a
* run
dc ileak 1n 0 -0.05n
let dv = v(csain) - v(xdut.csaout)
wrdata leak_down.dat dv
dc ileak 1n 30n 0.5n
let dv = v(csain) - v(xdut.csaout)
wrdata leak_up.dat dv
.endc
.end
