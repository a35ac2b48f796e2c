* gadrix threshold reference bench
* ==================================================================================================
* bandgap.sp: the reference's LSB, power, line, supply step, start-up and match
* ==================================================================================================
* Both outputs load a 64-unit NMOS diode as thdac's XMR, through 0 V sources. The LSB that the DAC
* would get is I_A * R_ladder / 64, R_ladder an rppd as thdac's XR measured here with 1 V across it.
* Every level is a DC operating point from ngspice's own iteration, or a transient from VDD = 0.
.param vdd=3.3
VDD vdd 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
xbg ra rb og og vdd 0 bandgap
VMA ra la 0
VMB rb lb 0
XLA la la 0 0 sg13_hv_nmos w=32u l=120u ng=64
XLB lb lb 0 0 sg13_hv_nmos w=32u l=120u ng=64
* the ladder resistor, as in thdac
VRL nrl 0 1
XRL nrl 0 0 rppd w=1u l={(256k-70)/258.4*1u} b=0

.control
set wr_singlescale
let vdd_v = @vdd[dc]
set vddv = "$&vdd_v"

*** operating point at the corner
op
let ia_op = i(vma)
let ib_op = i(vmb)
let rlad = 1/(-i(vrl))
let lsb = ia_op*rlad/64*1000
let pw = -i(vdd)*vdd_v*1e6
* with IREF_B on VDD its PMOS has no Vsd and carries nothing: the rest is one channel's share
let pw1 = pw - ib_op*vdd_v*1e6
let mt = (ib_op/ia_op - 1)*100
let va_op = v(xbg.va)
let nrun_op = v(xbg.nrun)
echo "lsb_mv = $&lsb"
echo "power_uw = $&pw"
echo "power_one_uw = $&pw1"
echo "match_pct = $&mt"
echo "ia_ua = $&ia_op"
echo "va_v = $&va_op"
echo "nrun_v = $&nrun_op"
* scalars kept as variables: each analysis makes a new plot
set iaop = "$&ia_op"

*** line: 3.0 and 3.6 V at the corner's temperature
alter vdd dc = 3.0
op
let ia_lo = i(vma)
set ialo = "$&ia_lo"
alter vdd dc = 3.6
op
let ia_hi = i(vma)
alter vdd dc = $vddv
let line = (ia_hi/$ialo - 1)*100
echo "line_pct = $&line"

*** output compliance: VMA lifts IREF_A from 0.6 V to VDD - 1.0 V above the diode's own level
let c_lo = 0.6 - v(la)
let c_hi = $vddv - 1.0 - v(la)
dc vma $&c_lo $&c_hi 0.05
let dca = abs(i(vma)/$iaop - 1)*100
meas dc compliance_pct max dca
alter vma dc = 0

*** supply step: +10 mV at 20 us and back at 80 us, 100 ns edges
let vs = $vddv + 0.01
set vsv = "$&vs"
alter @vdd[pwl] = [ 0 $vddv 20u $vddv 20.1u $vsv 80u $vsv 80.1u $vddv 140u $vddv ]
tran 20n 140u 0 20n
let dia = abs(i(vma)/$iaop - 1)*100
meas tran step_pct max dia from=0 to=140u
let ia_t0 = i(vma)[0]
let st0 = (ia_t0/$iaop - 1)*100
echo "step_start_pct = $&st0"
echo "step_high_v = $vsv"

*** start-up, VDD from 0 in 1 us: I_A 50 us after the ramp, and the last time it was 1 % off
alter @vdd[pwl] = [ 0 0 1u $vddv 60u $vddv ]
tran 20n 51u 0 20n
let err_f = abs(i(vma)/$iaop - 1)*100
meas tran e_fast find err_f at=51u
set errf = "$&e_fast"
meas tran t_fast when err_f=1 fall=last
let su_us = t_fast*1e6
echo "startup_us = $&su_us"

*** start-up, VDD from 0 in 1 ms: I_A 200 us after the ramp
alter @vdd[pwl] = [ 0 0 1m $vddv 2m $vddv ]
tran 1u 1.2m 0 1u
let err_s = abs(i(vma)/$iaop - 1)*100
meas tran e_slow find err_s at=1.2m
set errs = "$&e_slow"
meas tran t_slow when err_s=1 fall=last
let sus_us = t_slow*1e6
echo "startup_slow_us = $&sus_us"
let sue = max($errf, $errs)
echo "startup_fast_pct = $errf"
echo "startup_slow_pct = $errs"
echo "startup_error_pct = $&sue"
.endc
.end
