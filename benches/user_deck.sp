* gadrix in a user's deck
* ==================================================================================================
* user_deck.sp: gadrix in a user's deck
* ==================================================================================================
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ip/bias.spice
.include ip/csa_core.spice
.include ip/csa_bias.spice
.include ip/csa.spice
.include ip/replica.spice
.include ip/ota.spice
.include ip/shaper.spice
.include ip/buffer.spice
.include ip/lcomp.spice
.include ip/gadrix.spice
.options method=gear reltol=1e-4 gshunt=1e-15
.param vdd=3.3

* supply, bias, detector with a 40 fC hit, tester pins and load
VDD   vdd    0      {vdd}
IBIAS vdd    ibias  10u
CDET  csain  vdd    10p
ILEAK vdd    csain  1n
IHIT  vdd    csain  pulse(0 4u 2u 1n 1n 9n 1)
VTEN  test_en 0     0
VTIN  test_in 0     0
COUT  out    0      10p
XDUT  csain out test_en test_in ibias vdd 0 gadrix

.control
* No silent transient-op fallback, so a failed operating point leaves the circuit unsettled.
optran 1 1 1 10p 20p 0
tran 5n 5u
meas tran out_rest_v find v(out) at=1.9u
meas tran out_low_v min v(out) from=2u to=5u
let gain_mv_fc = (out_rest_v - out_low_v) * 1e3 / 40
print gain_mv_fc
.endc
.end
