* gadrix csa_headroom bench
* ==================================================================================================
* csa_headroom.sp: the CSA load's headroom across a tester step
* ==================================================================================================
.param vdd=3.3 cdet=10p ileak=1n ibias=10u qin=0 tq=1
.include benches/lib/fixture.spice
.include ip/csa.spice
.include ip/shaper.spice
.include ip/gadrix.spice
.include benches/lib/channel.spice

*** tester
* TEST_EN high throughout. TEST_IN rests at 0.4 V, as after a long step, falls to 0 V at 2 us and
* rises again at 8 us, 5 ns edges. The falling edge lifts CSAOUT by 80 mV (40 fC) towards VDD.
VTEN ten_src 0 {vdd}
RTEN ten_src test_en 50
VTIN tin_src 0 pwl(0 0.4 2u 0.4 2.005u 0 8u 0 8.005u 0.4)
RTIN tin_src test_in 50

.control
*** M5 at rest and across the step
* PSP's vsat is Vds - vdss in the device's own frame, so for this PMOS it is Vsd - Vdsat.
save v(out) @n.xdut.xcore.xcsa.xbias.xm5_1.nsg13_hv_pmos[vsat]
tran 5n 14u 0 5n
let m5_vsat = @n.xdut.xcore.xcsa.xbias.xm5_1.nsg13_hv_pmos[vsat] * 1e3
meas tran m5_rest find m5_vsat at=1.9u
meas tran m5_min min m5_vsat from=1.9u to=14u
echo "m5_headroom_rest_mv = $&m5_rest"
echo "m5_headroom_min_mv = $&m5_min"
.endc
.end
