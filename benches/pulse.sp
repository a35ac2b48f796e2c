* gadrix pulse bench
* ==================================================================================================
* pulse.sp: gain and peaking time at 40 fC
* ==================================================================================================
.param vdd=3.3 cdet=10p ileak=1n ibias=10u qin=40f tq=3u
.include benches/lib/fixture.spice
.include benches/lib/tester_idle.spice
.include ip/csa.spice
.include ip/shaper.spice
.include ip/gadrix.spice
.include benches/lib/channel.spice
.control
set wr_singlescale
set wr_vecnames
save v(out) v(csain) v(xdut.csaout)
tran 2n 8u 0 2n
wrdata pulse.dat v(out) v(csain) v(xdut.csaout)
.endc
.include benches/lib/hit.ctl
.end
