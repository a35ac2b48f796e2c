* gadrix pulse-pair bench
* ==================================================================================================
* pulse_pair.sp: two 20 fC hits 10 us apart, and the spacing below which the second is lost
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

* two hits 10 us apart: 20 fC at 3 us and at 13 us
alter @iq[pulse] = [ 0 2u 3u 1n 1n 9n 10u ]
tran 5n 21u 0 10n
wrdata pair.dat v(hit) v(out)

* the shortest spacing that still gives two HITs, by bisection between 2 and 8 us to 0.19 us: HIT
* low between the first hit and 0.35 us after the second, and high within 3 us after that
set s_low = 2e-6
set s_high = 8e-6
foreach k 1 2 3 4 5
  let gap = ($s_low + $s_high) / 2
  set gap_v = $&gap
  let t_stop = 3e-6 + gap + 3.5e-6
  alter @iq[pulse] = [ 0 2u 3u 1n 1n 9n $gap_v ]
  tran 5n $&t_stop 0 10n
  let t_cross = 3e-6 + $gap_v + 0.35e-6
  meas tran low_between min v(hit) from=3.5u to=$&t_cross
  let t_end = t_cross + 3e-6
  meas tran top_after max v(hit) from=$&t_cross to=$&t_end
  if top_after > half
    if low_between < half
      set s_high = $gap_v
    else
      set s_low = $gap_v
    end
  else
    set s_low = $gap_v
  end
end
let dead = $s_high
echo "mark_dead_s = $&dead"
.endc
.end
