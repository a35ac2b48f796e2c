* gadrix level shifters: timing and rest currents
* ==================================================================================================
* shift_timing.sp: shifter delays, duty and width errors, rest currents
* ==================================================================================================
.param vdd=3.3 vddd=1.2
.include ip/shift_up.spice
.include ip/shift_down.spice
.include ip/vddd_good.spice
.include ip/hold_gate.spice

*** supplies
* The shifters, their loads and the detector each have their own VDD source, so that the rest
* currents part. VDDD comes from the host's regulator through 10 ohm.
VDD    vdd   0 {vdd}
VDDL   vddl  0 {vdd}
VDDG   vddg  0 {vdd}
VDDD   vddds 0 {vddd}
RVDDD  vddds vddd 10

*** logic input
* a standard cell's output through 1 kohm, 0.5 ns edges: a 1 MHz square from 1 to 4 us, high
* from 4 to 6 us, low after 6 us
VA     as    0 pwl(0 0 1u 0 1.0005u {vddd} 1.5u {vddd} 1.5005u 0 2u 0 2.0005u {vddd} 2.5u {vddd}
+ 2.5005u 0 3u 0 3.0005u {vddd} 3.5u {vddd} 3.5005u 0 4u 0 4.0005u {vddd} 6u {vddd} 6.0005u 0 9u 0)
RA     as    a   1k

*** HIT
* the discriminator's output driver through 1 kohm, 2 ns edges: the same square, a 0.1 us pulse at
* 4.5 us, high from 4.8 to 6 us
VH     hs    0 pwl(0 0 1u 0 1.002u {vdd} 1.5u {vdd} 1.502u 0 2u 0 2.002u {vdd} 2.5u {vdd}
+ 2.502u 0 3u 0 3.002u {vdd} 3.5u {vdd} 3.502u 0 4.5u 0 4.502u {vdd} 4.6u {vdd} 4.602u 0
+ 4.8u 0 4.802u {vdd} 6u {vdd} 6.002u 0 9u 0)
RH     hs    hit 1k

*** devices under test
XUP    a     y    vddd vdd 0 shift_up
XDN    hit   hitl vddd vdd 0 shift_down
XGOOD  vddd  good vddg 0 vddd_good

*** loads
* The up-shifter's next stage is a hold gate (its A input, ~6 fF), whose output drives a copy of
* thdac's bit input: the bit inverter and the A switch's gate (~6 fF), and ~5 fF of wire
XHOLD  y     vddl 0    yh   vddl 0 hold_gate
XLBP   ybl   yh   vddl vddl sg13_hv_pmos w=1u   l=0.5u ng=1
XLBN   ybl   yh   0    0    sg13_hv_nmos w=0.5u l=0.5u ng=1
XLSW   0     yh   0    0    sg13_hv_nmos w=1u   l=0.5u ng=1
CYH    yh    0    5f
* The down-shifter's: an sg13g2_dfrbp_1 clock input, 2.6 to 3.0 fF in the kit's Liberty over its
* three corners, and ~2 fF of wire
CHITL  hitl  0    5f
* GOOD's: the gates of two hold gates, ~10 fF
CGOOD  good  0    10f

.control
tran 0.05n 8u 0 0.25n
let vh = v(vdd)[0] / 2
let vlh = v(vddd)[0] / 2

* up-shifter, second cycle
meas tran ua_r when v(a)=$&vlh rise=2
meas tran ua_f when v(a)=$&vlh fall=2
meas tran uy_r when v(y)=$&vh rise=2
meas tran uy_f when v(y)=$&vh fall=2
let up_rise = (uy_r - ua_r) * 1e9
let up_fall = (uy_f - ua_f) * 1e9
let up_worst = max(up_rise, up_fall)
let up_duty = abs((uy_f - uy_r) - (ua_f - ua_r)) / 1e-6 * 100
echo "up_delay_rise_ns = $&up_rise"
echo "up_delay_fall_ns = $&up_fall"
echo "up_delay_ns = $&up_worst"
echo "up_duty_error_pct = $&up_duty"

* down-shifter, second cycle
meas tran dh_r when v(hit)=$&vh rise=2
meas tran dh_f when v(hit)=$&vh fall=2
meas tran dl_r when v(hitl)=$&vlh rise=2
meas tran dl_f when v(hitl)=$&vlh fall=2
let down_rise = (dl_r - dh_r) * 1e9
let down_fall = (dl_f - dh_f) * 1e9
let down_worst = max(down_rise, down_fall)
let down_duty = abs((dl_f - dl_r) - (dh_f - dh_r)) / 1e-6 * 100
echo "down_delay_rise_ns = $&down_rise"
echo "down_delay_fall_ns = $&down_fall"
echo "down_delay_ns = $&down_worst"
echo "down_duty_error_pct = $&down_duty"

* down-shifter, 0.1 us pulse
meas tran wh_r when v(hit)=$&vh rise=4
meas tran wh_f when v(hit)=$&vh fall=4
meas tran wl_r when v(hitl)=$&vlh rise=4
meas tran wl_f when v(hitl)=$&vlh fall=4
let width_in = (wh_f - wh_r) * 1e9
let width_error = abs((wl_f - wl_r) - (wh_f - wh_r)) * 1e9
echo "down_width_in_ns = $&width_in"
echo "down_width_error_ns = $&width_error"

* rest currents, inputs high then low
meas tran ivdd_high avg i(vdd) from=5.2u to=6u
meas tran ivdd_low avg i(vdd) from=7.2u to=8u
meas tran ivddd_high avg i(vddd) from=5.2u to=6u
meas tran ivddd_low avg i(vddd) from=7.2u to=8u
meas tran igood avg i(vddg) from=7.2u to=8u
let static_vdd = max(abs(ivdd_high), abs(ivdd_low)) * 1e9
let static_vddd = max(abs(ivddd_high), abs(ivddd_low)) * 1e9
let good_ua = abs(igood) * 1e6
echo "static_vdd_na = $&static_vdd"
echo "static_vddd_na = $&static_vddd"
echo "good_current_ua = $&good_ua"
.endc
.end
