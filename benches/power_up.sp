* gadrix power_up bench
* ==================================================================================================
* power_up.sp: the channel's power-up time from zero
* ==================================================================================================
.param vdd=3.3 cdet=10p ileak=1n ibias=10u

*** supply and bias
* The operating point uses the sources' DC values and the transient (from zero, with uic) their
* 10 us ramps. Only this deck starts from zero, because power-up from zero is what it measures.
VDD   vdd   0     dc {vdd}   pwl(0 0 10u {vdd})
IBIAS vdd   ibias dc {ibias} pwl(0 0 10u {ibias})
RIBIAS vdd  ibias 10meg

*** detector and load
CDET  csain vdd   {cdet}
ILEAK vdd   csain {ileak}
COUT  out   0     10p

.include benches/lib/tester_idle.spice
.include ip/csa.spice
.include ip/shaper.spice
.include ip/gadrix.spice
XDUT csain out test_en test_in ibias vdd 0 gadrix

.control
* no value from a transient fallback
optran 1 1 1 10p 20p 0
set wr_singlescale
set wr_vecnames

*** final level
op
let out_final = v(out)
echo "final_out_v = $&out_final"

*** power-up from zero
echo "run_end_s = 300e-3"
save v(out) v(vdd) v(csain) v(xdut.csaout)
tran 1u 300m 0 10u uic
wrdata power_up.dat v(out) v(vdd) v(csain) v(xdut.csaout)
.endc
.end
