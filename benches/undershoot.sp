* gadrix undershoot bench: 50 fC; the largest excursion of OUT above its baseline from 5 to 30 us after
* ==================================================================================================
* undershoot.sp: undershoot after a 50 fC hit
* ==================================================================================================
* the hit, over the peak (design review D1), the same-side tail at 5 us, and D3's V(SUM1) - V(CSAIN)
* (figures from benches/measure.py)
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
* D3: SUM1 must sit at CSAIN at every instant (Rf's own current is a device of the drawn core, whose
* extracted devices are renumbered: the runs of make d3-runs print I(Rp)/(8 I(Rf)) on the schematic)
save v(out) v(csain) v(xdut.xcore.xsh.sum1)
tran 5n 33u 0 10n
let sum1_minus_csain = v(xdut.xcore.xsh.sum1) - v(csain)
wrdata undershoot.dat v(out) sum1_minus_csain
.endc
.include benches/lib/hit.ctl
.end
