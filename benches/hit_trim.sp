* gadrix discriminator trim bench
* ==================================================================================================
* hit_trim.sp: the threshold before and after a trim search, one sample a run
* ==================================================================================================
.param vdd=3.3 cdet=10p ileak=1n ibias=10u qin=40f tq=3u code=7 trim=16 target=2e-15
.include benches/lib/fixture.spice
.include benches/lib/tester_idle.spice
.include benches/lib/registers.spice
.include ip/csa.spice
.include ip/shaper.spice
.include ip/gadrix.spice
.include benches/lib/hit_open.spice
.control
set wr_singlescale
set wr_vecnames
set numdgt=10
let vdd_v = @vdd[dc]
let half = vdd_v / 2
let code_v = @vcode[dc]
echo "mark_code = $&code_v"
echo "mark_target_c = 2e-15"

* this sample's gain at 40 fC
save v(out) v(hit) v(vth) v(trim)
tran 5n 8u 0 5n
wrdata gain.dat v(out)
echo "hit 4e-14 C at 3e-06 s"
meas tran base find v(out) at=2.95u
meas tran low min v(out) from=3u to=7u
let gain = (base - low) / 40e-15
set gain_v = $&gain
* a fresh circuit for the DC sweeps: a DC sweep after a transient in the same deck started from a
* false point of the threshold reference (the failure log, section 11). The mismatch of a sample is
* drawn again from its seed, the same
reset

* untrimmed: trim at mid, VPROBE swept down in 50 uV steps from above the hysteresis
dc vprobe 0.005 -0.08 -50u
meas dc trip_at when v(hit)=$&half rise=1
set fine_v = $&trip_at
echo "mark_trip_untrimmed = $fine_v"
set trip_mid = $fine_v

* VTH against trim, OUT at rest
alter vprobe dc = 0.05
dc vtrim 0 31 1
wrdata trims.dat v(trim) v(vth)
let step = (vth[0] - vth[31]) / 31
let shift = (2e-15 * $gain_v + $trip_mid) / step
let code_t = floor(16 + shift + 0.5)
if code_t > 31
  let code_t = 31
end
if code_t < 0
  let code_t = 0
end
echo "mark_trim = $&code_t"
alter vtrim dc = $&code_t

* trimmed
dc vprobe 0.005 -0.08 -50u
meas dc trip_at when v(hit)=$&half rise=1
set fine_v = $&trip_at
echo "mark_trip_trimmed = $fine_v"
.endc
.end
