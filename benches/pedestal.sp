* gadrix pedestal bench
* ==================================================================================================
* pedestal.sp: pedestal of a TEST_EN toggle and the tester step
* ==================================================================================================
.param vdd=3.3 cdet=10p ileak=1n ibias=10u qin=40f tq=12u
.param ten_on=2u ten_off=7u tin_t=2u tin_v=0.4
.include benches/lib/fixture.spice
.include ip/csa.spice
.include ip/shaper.spice
.include ip/gadrix.spice
.include benches/lib/channel.spice
* the tester's pins through 50 ohm, with 5 ns edges
VTEN ten_src 0 pwl(0 0 {ten_on} 0 {ten_on+5n} {vdd} {ten_off} {vdd} {ten_off+5n} 0)
RTEN ten_src test_en 50
VTIN tin_src 0 pwl(0 0 1 0)
RTIN tin_src test_in 50
.control
set wr_singlescale
set wr_vecnames
* run 1: TEST_EN toggled with TEST_IN at 0 V, then a 40 fC hit for the gain
let vdd_v = @vdd[dc]
let ten_pp = @vten[pwl]
let t_on = ten_pp[2]
let t_off = ten_pp[6]
echo "mark_ten_rise_s = $&t_on"
echo "mark_ten_fall_s = $&t_off"
save v(out) v(xdut.xcore.xcsa.gq) v(xdut.xcore.xcsa.gt)
tran 5n 16u 0 5n
wrdata pedestal.dat v(out)
* break-before-make gap at each edge (design review D13)
meas tran gap_q_off when v(xdut.xcore.xcsa.gq)=0.5 fall=1
meas tran gap_t_on when v(xdut.xcore.xcsa.gt)=0.5 rise=1
meas tran gap_t_off when v(xdut.xcore.xcsa.gt)=0.5 fall=1
meas tran gap_q_on when v(xdut.xcore.xcsa.gq)=0.5 rise=1
let gap_r = (gap_t_on - gap_q_off) * 1e9
let gap_f = (gap_q_on - gap_t_off) * 1e9
echo "mark_gap_rise_ns = $&gap_r"
echo "mark_gap_fall_ns = $&gap_f"
* run 2 (second review, case 1): TEST_EN rises at 2 us from the same operating point as in run 1,
* and TEST_IN steps by tin_v at 7 us, after the toggle's own pulse
let inj_en = 2u
let tin_t = 7u
let tin_v = 0.4
echo "mark_inj_en_s = $&inj_en"
echo "mark_tin_step_s = $&tin_t"
echo "mark_tin_step_v = $&tin_v"
let inj_en2 = inj_en + 5n
let tin_t2 = tin_t + 5n
alter @vten[pwl] = [ 0 0 $&inj_en 0 $&inj_en2 $&vdd_v ]
alter @vtin[pwl] = [ 0 0 $&tin_t 0 $&tin_t2 $&tin_v 1 $&tin_v ]
tran 5n 11u 0 5n
wrdata inject_on.dat v(out)
* run 3: TEST_EN held low, the same step
alter @vten[pwl] = [ 0 0 1 0 ]
tran 5n 11u 0 5n
wrdata inject_off.dat v(out)
.endc
.include benches/lib/hit.ctl
.end
