* gadrix one-hit bench
* ==================================================================================================
* hit_once.sp: one HIT per hit from 1.2 times the threshold to 500 fC
* ==================================================================================================
.param vdd=3.3 cdet=10p ileak=1n ibias=10u qin=0 tq=3u code=7 trim=16
.include benches/lib/fixture.spice
.include benches/lib/tester_idle.spice
.include benches/lib/registers.spice
.include ip/csa.spice
.include ip/shaper.spice
.include ip/gadrix.spice
.include ip/gadrix_hit.spice
.include benches/lib/hit_channel.spice
.control
set wr_singlescale
set wr_vecnames
set numdgt=10
let vdd_v = @vdd[dc]
let half = vdd_v / 2
echo "mark_vdd = $&vdd_v"
save v(out) v(hit)

* the threshold by bisection on the charge, between 1 and 4 fC, to 0.1 fC: HIT fires by the pulse's
* peak, 1 us after the hit
set q_low = 1e-15
set q_high = 4e-15
foreach k 1 2 3 4 5
  let q = ($q_low + $q_high) / 2
  let ii = q / 10e-9
  alter @iq[pulse] = [ 0 $&ii 3u 1n 1n 9n 1 ]
  tran 5n 5.5u 0 10n
  meas tran top max v(hit) from=3u to=5.5u
  if top > half
    set q_high = $&q
  else
    set q_low = $&q
  end
end
let q_thr = ($q_low + $q_high) / 2
echo "mark_threshold_c = $&q_thr"
set thr = $&q_thr

* each charge: 0.8 and 1.2 times the threshold, then 5 to 500 fC. OUT is back within 5 mV of its
* rest 5 us after 50 fC and 7 us after 500 fC at tt, whose saturation leaves a 2 mV tail that decays
* over tens of us: 22 and 32 us after the hit
foreach ratio 0.8 1.2
  let q = $thr * $ratio
  let ii = q / 10e-9
  alter @iq[pulse] = [ 0 $&ii 3u 1n 1n 9n 1 ]
  tran 5n 15u 0 10n
  echo "run x$ratio $&q"
  wrdata once_x$ratio v(hit) v(out)
end
foreach fc 5 20 50 200 500
  let q = $fc * 1e-15
  let ii = q / 10e-9
  alter @iq[pulse] = [ 0 $&ii 3u 1n 1n 9n 1 ]
  let t_stop = 25e-6
  if $fc > 100
    let t_stop = 35e-6
  end
  tran 5n $&t_stop 0 10n
  echo "run q$fc $&q"
  wrdata once_q$fc v(hit) v(out)
end
.endc
.end
