* gadrix undershoot bench (design review D1)
* ==================================================================================================
* undershoot.sp: undershoot after a 50 fC hit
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
* D3: SUM1 must sit at CSAIN at every instant. I(Rp)/(8 I(Rf)) is not saved here, because Rf is a
* device of the drawn core, which is renumbered when extracted. The d3-runs target prints it on the
* schematic.
save v(out) v(csain) v(xdut.xcore.xsh.sum1)
tran 5n 33u 0 10n
let sum1_minus_csain = v(xdut.xcore.xsh.sum1) - v(csain)
wrdata undershoot.dat v(out) sum1_minus_csain
.endc
.include benches/lib/hit.ctl
.end
