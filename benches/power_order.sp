* gadrix level shifters at power-up, both supply orders
* ==================================================================================================
* power_order.sp: safe code and TEST_EN while VDDD or reset is absent
* ==================================================================================================
.param vdd=3.3 vddd=1.2 channel=0
* channel = 1 attaches the whole gadrix_hit channel, with the tester disconnected
.param cdet=10p ileak=1n ibias=10u
* the two orders: the start of each ramp and RDY's rise (VDD first)
.param tvdd=0.1u tvddd=12u trdy=25u
.param tramp=10u
.param thalf={tvddd + tramp*0.5/vddd}
.include ip/shift_up.spice
.include ip/shift_down.spice
.include ip/vddd_good.spice
.include ip/hold_gate.spice
.include ip/gadrix_io.spice
.if (channel == 1)
.include ip/csa.spice
.include ip/shaper.spice
.include ip/gadrix.spice
.include ip/gadrix_hit.spice
.endif

*** variant flag, read by the control section
VCHANNEL channel 0 {channel}
RCHANNEL channel 0 1meg

*** supplies
* both 10 us ramps; VDDD from the host's regulator through 10 ohm
VDD    vdd   0 dc {vdd}  pwl(0 0 {tvdd} 0 {tvdd + tramp} {vdd} 1 {vdd})
VDDD   vddds 0 dc {vddd} pwl(0 0 {tvddd} 0 {tvddd + tramp} {vddd} 1 {vddd})
RVDDD  vddds vddd 10

*** the logic's outputs
* An unreset register: while VDDD < 0.5 V the cells cannot have reset yet, and the worst case is an
* output that follows VDDD high. At 0.5 V the asynchronous reset takes it low (5 ns edge). The code,
* trim and TEN stay low after that (the worst case for D and T, whose reset values are 127 and 16);
* RDY rises at trdy, 3 us after VDDD is at its level. Each pin through 1 kohm, a cell's output
VREG   regs  0 pwl(0 0 {tvddd} 0 {thalf} 0.5 {thalf + 5n} 0 1 0)
VRDY   rdys  0 pwl(0 0 {tvddd} 0 {thalf} 0.5 {thalf + 5n} 0 {trdy} 0 {trdy + 1n} {vddd} 1 {vddd})
RC0    regs  c0 1k
RC1    regs  c1 1k
RC2    regs  c2 1k
RC3    regs  c3 1k
RC4    regs  c4 1k
RC5    regs  c5 1k
RC6    regs  c6 1k
RR0    regs  r0 1k
RR1    regs  r1 1k
RR2    regs  r2 1k
RR3    regs  r3 1k
RR4    regs  r4 1k
RTEN   regs  ten 1k
RRDY   rdys  rdy 1k

*** device under test
XIO c0 c1 c2 c3 c4 c5 c6 r0 r1 r2 r3 r4 ten rdy hitl qd0 qd1 qd2 qd3 qd4 qd5 qd6 qt0 qt1 qt2 qt3 qt4
+ test_en hit vddd vdd 0 gadrix_io
* HITL's load: an sg13g2_dfrbp_1 clock input (2.6 to 3.0 fF in the kit's Liberty) and ~2 fF of wire
CHITL  hitl  0 5f

.if (channel == 1)
*** the channel
* the bench fixture's detector, leakage and output load; the tester disconnected: its pad's 10 pF
* and 1 Mohm of leakage on TEST_IN
XDUT csain out test_en test_in ibias qd0 qd1 qd2 qd3 qd4 qd5 qd6 qt0 qt1 qt2 qt3 qt4 hit vdd 0 gadrix_hit
* the bench's bias current, as the fixture's
IBIAS  vdd   ibias {ibias}
RIBIAS vdd   ibias 10meg
CDET   csain vdd {cdet}
ILEAK  vdd   csain {ileak}
COUT   out   0 10p
CTIN   test_in 0 10p
RTIN   test_in 0 1meg

*** reference channel
* The same channel with TEST_EN held low by an idle tester (50 ohm). FP moves at power-up in both:
* QREF rises with VDD through its 5 pF, above what SWQ can pass, and FP floats on Cinj until QREF
* has decayed. Only the difference between the two FPs is the level shifters' doing
IBIASR vdd   ibias_ref {ibias}
RIBIASR vdd  ibias_ref 10meg
XREF csain_ref out_ref ten_ref test_in_ref ibias_ref qd0 qd1 qd2 qd3 qd4 qd5 qd6 qt0 qt1 qt2 qt3 qt4
+ hit_ref vdd 0 gadrix_hit
CDETR  csain_ref vdd {cdet}
ILEAKR vdd   csain_ref {ileak}
COUTR  out_ref 0 10p
CTINR  test_in_ref 0 10p
RTINR  test_in_ref 0 1meg
RTENR  ten_ref 0 50
CHITR  hit_ref 0 50f
.else
*** the channel's inputs
* copies of thdac's bit input (the bit inverter and the A switch's gate) and ~5 fF of wire
XQD0P  qd0b qd0 vdd vdd sg13_hv_pmos w=1u   l=0.5u ng=1
XQD0N  qd0b qd0 0   0   sg13_hv_nmos w=0.5u l=0.5u ng=1
XQD0S  0    qd0 0   0   sg13_hv_nmos w=1u   l=0.5u ng=1
CQD0   qd0  0 5f
XQD1P  qd1b qd1 vdd vdd sg13_hv_pmos w=1u   l=0.5u ng=1
XQD1N  qd1b qd1 0   0   sg13_hv_nmos w=0.5u l=0.5u ng=1
XQD1S  0    qd1 0   0   sg13_hv_nmos w=1u   l=0.5u ng=1
CQD1   qd1  0 5f
XQD2P  qd2b qd2 vdd vdd sg13_hv_pmos w=1u   l=0.5u ng=1
XQD2N  qd2b qd2 0   0   sg13_hv_nmos w=0.5u l=0.5u ng=1
XQD2S  0    qd2 0   0   sg13_hv_nmos w=1u   l=0.5u ng=1
CQD2   qd2  0 5f
XQD3P  qd3b qd3 vdd vdd sg13_hv_pmos w=1u   l=0.5u ng=1
XQD3N  qd3b qd3 0   0   sg13_hv_nmos w=0.5u l=0.5u ng=1
XQD3S  0    qd3 0   0   sg13_hv_nmos w=1u   l=0.5u ng=1
CQD3   qd3  0 5f
XQD4P  qd4b qd4 vdd vdd sg13_hv_pmos w=1u   l=0.5u ng=1
XQD4N  qd4b qd4 0   0   sg13_hv_nmos w=0.5u l=0.5u ng=1
XQD4S  0    qd4 0   0   sg13_hv_nmos w=1u   l=0.5u ng=1
CQD4   qd4  0 5f
XQD5P  qd5b qd5 vdd vdd sg13_hv_pmos w=1u   l=0.5u ng=1
XQD5N  qd5b qd5 0   0   sg13_hv_nmos w=0.5u l=0.5u ng=1
XQD5S  0    qd5 0   0   sg13_hv_nmos w=1u   l=0.5u ng=1
CQD5   qd5  0 5f
XQD6P  qd6b qd6 vdd vdd sg13_hv_pmos w=1u   l=0.5u ng=1
XQD6N  qd6b qd6 0   0   sg13_hv_nmos w=0.5u l=0.5u ng=1
XQD6S  0    qd6 0   0   sg13_hv_nmos w=1u   l=0.5u ng=1
CQD6   qd6  0 5f
XQT0P  qt0b qt0 vdd vdd sg13_hv_pmos w=1u   l=0.5u ng=1
XQT0N  qt0b qt0 0   0   sg13_hv_nmos w=0.5u l=0.5u ng=1
XQT0S  0    qt0 0   0   sg13_hv_nmos w=1u   l=0.5u ng=1
CQT0   qt0  0 5f
XQT1P  qt1b qt1 vdd vdd sg13_hv_pmos w=1u   l=0.5u ng=1
XQT1N  qt1b qt1 0   0   sg13_hv_nmos w=0.5u l=0.5u ng=1
XQT1S  0    qt1 0   0   sg13_hv_nmos w=1u   l=0.5u ng=1
CQT1   qt1  0 5f
XQT2P  qt2b qt2 vdd vdd sg13_hv_pmos w=1u   l=0.5u ng=1
XQT2N  qt2b qt2 0   0   sg13_hv_nmos w=0.5u l=0.5u ng=1
XQT2S  0    qt2 0   0   sg13_hv_nmos w=1u   l=0.5u ng=1
CQT2   qt2  0 5f
XQT3P  qt3b qt3 vdd vdd sg13_hv_pmos w=1u   l=0.5u ng=1
XQT3N  qt3b qt3 0   0   sg13_hv_nmos w=0.5u l=0.5u ng=1
XQT3S  0    qt3 0   0   sg13_hv_nmos w=1u   l=0.5u ng=1
CQT3   qt3  0 5f
XQT4P  qt4b qt4 vdd vdd sg13_hv_pmos w=1u   l=0.5u ng=1
XQT4N  qt4b qt4 0   0   sg13_hv_nmos w=0.5u l=0.5u ng=1
XQT4S  0    qt4 0   0   sg13_hv_nmos w=1u   l=0.5u ng=1
CQT4   qt4  0 5f
* a copy of csa_bias's TEST_EN input inverter and ~5 fF of wire
XTENP  tenb test_en vdd vdd sg13_hv_pmos w=1u   l=0.4u  ng=1
XTENN  tenb test_en 0   0   sg13_hv_nmos w=0.5u l=0.45u ng=1
CTEN   test_en 0 5f
* HIT: the discriminator's output at rest, through 1 kohm
VHIT   hits  0 0
RHIT   hits  hit 1k
.endif

.control
let vdd_v = @vdd[dc]
let vddd_v = @vddd[dc]
let chan = @vchannel[dc]
set chan_v = $&chan

* VDD first, then VDDD; RDY 3 us after VDDD is up
tran 10n 30u 0 10n
meas tran ten_max max v(test_en)
set ten_max_a = $&ten_max
echo "testen_max_vdd_first_v = $ten_max_a"
* once VDD is up, 0.1 pF times FP's largest excursion from the reference channel's FP is the
* charge that TEST_EN puts on CSAIN; against the reference's own QREF, the channel's own
if $chan_v > 0.5
  let fp_shift = v(xdut.xcore.xcsa.xcore.fp) - v(xref.xcore.xcsa.xcore.fp)
  let fp_own = v(xref.xcore.xcsa.xcore.fp) - v(xref.xcore.xcsa.qref)
  meas tran fp_high max fp_shift from=10.1u to=30u
  meas tran fp_low min fp_shift from=10.1u to=30u
  meas tran own_high max fp_own from=10.1u to=30u
  meas tran own_low min fp_own from=10.1u to=30u
  let fp_a = max(abs(fp_high), abs(fp_low)) * 0.1e-12 * 1e15
  let own_a = max(abs(own_high), abs(own_low)) * 0.1e-12 * 1e15
  set fp_a_v = $&fp_a
  set own_a_v = $&own_a
  echo "fp_charge_vdd_first_fc = $fp_a_v"
  echo "fp_channel_vdd_first_fc = $own_a_v"
end
* D and T off their safe code, sampled every 10 ns, while VDD is up and VDDD is low or RDY is low;
* and from 26 us, with RDY high and VDD up, any output off the inputs' code 0
linearize v(vdd) v(vddd) v(rdy) v(qd0) v(qd1) v(qd2) v(qd3) v(qd4) v(qd5) v(qd6) v(qt0) v(qt1) v(qt2) v(qt3) v(qt4)
let watch = (v(vdd) gt 0.9 * $&vdd_v) * (((v(vddd) lt 0.7) + (v(rdy) lt 0.2)) gt 0)
let high_bad = (v(qd0) lt 0.8 * v(vdd)) + (v(qd1) lt 0.8 * v(vdd)) + (v(qd2) lt 0.8 * v(vdd)) + (v(qd3) lt 0.8 * v(vdd)) + (v(qd4) lt 0.8 * v(vdd)) + (v(qd5) lt 0.8 * v(vdd)) + (v(qd6) lt 0.8 * v(vdd)) + (v(qt4) lt 0.8 * v(vdd))
let low_bad = (v(qt0) gt 0.2 * v(vdd)) + (v(qt1) gt 0.2 * v(vdd)) + (v(qt2) gt 0.2 * v(vdd)) + (v(qt3) gt 0.2 * v(vdd))
let bad = watch * ((high_bad + low_bad) gt 0)
let errors_a = mean(bad) * length(bad)
let watched_a = mean(watch) * length(watch)
let released = time gt 26u
let wrong = released * (((v(qd0) gt 0.2 * v(vdd)) + (v(qd1) gt 0.2 * v(vdd)) + (v(qd2) gt 0.2 * v(vdd)) + (v(qd3) gt 0.2 * v(vdd)) + (v(qd4) gt 0.2 * v(vdd)) + (v(qd5) gt 0.2 * v(vdd)) + (v(qd6) gt 0.2 * v(vdd)) + (v(qt0) gt 0.2 * v(vdd)) + (v(qt1) gt 0.2 * v(vdd)) + (v(qt2) gt 0.2 * v(vdd)) + (v(qt3) gt 0.2 * v(vdd)) + (v(qt4) gt 0.2 * v(vdd))) gt 0)
let release_errors_a = mean(wrong) * length(wrong)
set errors_a_v = $&errors_a
set release_a_v = $&release_errors_a
echo "d_safe_watched_vdd_first = $&watched_a"
echo "d_safe_errors_vdd_first = $errors_a_v"
echo "d_release_errors_vdd_first = $release_a_v"

* VDDD first, then VDD; RDY 3 us after VDD is up
alterparam tvddd = 0.1u
alterparam tvdd = 12u
alterparam trdy = 25u
reset
tran 10n 30u 0 10n
meas tran ten_max max v(test_en)
set ten_max_b = $&ten_max
echo "testen_max_vddd_first_v = $ten_max_b"
if $chan_v > 0.5
  let fp_shift = v(xdut.xcore.xcsa.xcore.fp) - v(xref.xcore.xcsa.xcore.fp)
  let fp_own = v(xref.xcore.xcsa.xcore.fp) - v(xref.xcore.xcsa.qref)
  meas tran fp_high max fp_shift from=22.1u to=30u
  meas tran fp_low min fp_shift from=22.1u to=30u
  meas tran own_high max fp_own from=22.1u to=30u
  meas tran own_low min fp_own from=22.1u to=30u
  let fp_b = max(abs(fp_high), abs(fp_low)) * 0.1e-12 * 1e15
  let own_b = max(abs(own_high), abs(own_low)) * 0.1e-12 * 1e15
  echo "fp_charge_vddd_first_fc = $&fp_b"
  echo "fp_channel_vddd_first_fc = $&own_b"
  let fp_both = max($fp_a_v, fp_b)
  let own_both = max($own_a_v, own_b)
  echo "fp_charge_fc = $&fp_both"
  echo "fp_channel_fc = $&own_both"
end
linearize v(vdd) v(vddd) v(rdy) v(qd0) v(qd1) v(qd2) v(qd3) v(qd4) v(qd5) v(qd6) v(qt0) v(qt1) v(qt2) v(qt3) v(qt4)
let watch = (v(vdd) gt 0.9 * $&vdd_v) * (((v(vddd) lt 0.7) + (v(rdy) lt 0.2)) gt 0)
let high_bad = (v(qd0) lt 0.8 * v(vdd)) + (v(qd1) lt 0.8 * v(vdd)) + (v(qd2) lt 0.8 * v(vdd)) + (v(qd3) lt 0.8 * v(vdd)) + (v(qd4) lt 0.8 * v(vdd)) + (v(qd5) lt 0.8 * v(vdd)) + (v(qd6) lt 0.8 * v(vdd)) + (v(qt4) lt 0.8 * v(vdd))
let low_bad = (v(qt0) gt 0.2 * v(vdd)) + (v(qt1) gt 0.2 * v(vdd)) + (v(qt2) gt 0.2 * v(vdd)) + (v(qt3) gt 0.2 * v(vdd))
let bad = watch * ((high_bad + low_bad) gt 0)
let errors_b = mean(bad) * length(bad)
let watched_b = mean(watch) * length(watch)
let released = time gt 26u
let wrong = released * (((v(qd0) gt 0.2 * v(vdd)) + (v(qd1) gt 0.2 * v(vdd)) + (v(qd2) gt 0.2 * v(vdd)) + (v(qd3) gt 0.2 * v(vdd)) + (v(qd4) gt 0.2 * v(vdd)) + (v(qd5) gt 0.2 * v(vdd)) + (v(qd6) gt 0.2 * v(vdd)) + (v(qt0) gt 0.2 * v(vdd)) + (v(qt1) gt 0.2 * v(vdd)) + (v(qt2) gt 0.2 * v(vdd)) + (v(qt3) gt 0.2 * v(vdd)) + (v(qt4) gt 0.2 * v(vdd))) gt 0)
let release_errors_b = mean(wrong) * length(wrong)
echo "d_safe_watched_vddd_first = $&watched_b"
echo "d_safe_errors_vddd_first = $&errors_b"
echo "d_release_errors_vddd_first = $&release_errors_b"

* both orders
let testen_max = max($ten_max_a, $ten_max_b)
let d_errors = $errors_a_v + errors_b
let release_errors = $release_a_v + release_errors_b
echo "testen_max_v = $&testen_max"
echo "d_safe_errors = $&d_errors"
echo "d_release_errors = $&release_errors"
.endc
.end
