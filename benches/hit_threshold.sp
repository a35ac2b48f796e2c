* gadrix discriminator threshold bench
* ==================================================================================================
* hit_threshold.sp: the charge at which HIT fires, against code and supply
* ==================================================================================================
.param vdd=3.3 cdet=10p ileak=1n ibias=10u qin=40f tq=3u code=0 trim=16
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
echo "mark_vdd = $&vdd_v"

save v(out) v(hit)

* trips: VPROBE swept down in 200 uV steps (0.01 fC) over the code's threshold +-10% +-15 mV, in one
* sweep that starts above the discriminator's hysteresis. Every DC sweep runs before the first
* transient: a DC sweep after a transient in the same deck started from a false point of the
* threshold reference (the failure log, section 11)
let trips = vector(3) * 0
foreach supply 3.3 3.0 3.6
  alter vdd dc = $supply
  let here = abs($supply - vdd_v) lt 0.01
  set at_corner = $&here
  let k = 0
  foreach c 4 36 100
    alter vcode dc = $c
    let top = -(($c + 1) * 0.0045 - 0.015)
    let bottom = -(($c + 1) * 0.0055 + 0.015)
    dc vprobe $&top $&bottom -200u
    meas dc trip_at when v(hit)=$&half rise=1
    set fine_v = $&trip_at
    echo "trip $supply $c $fine_v"
    if $at_corner > 0.5
      let trips[k] = $fine_v
    end
    let k = k + 1
  end
end
alter vdd dc = $&vdd_v
alter vprobe dc = 0

* gain at 40 fC
alter vcode dc = 0
tran 5n 8u 0 5n
wrdata gain.dat v(out)
echo "hit 4e-14 C at 3e-06 s"
meas tran base find v(out) at=2.95u
meas tran low min v(out) from=3u to=7u
let gain = (base - low) / 40e-15
set gain_v = $&gain

* the confirming hits at the corner's own supply: 0.9 times the code's DC threshold, and 1.1 times
* it plus 0.2 fC, since on a 1 us pulse the discriminator fires about 2 mV past its DC trip
let k = 0
foreach c 4 36 100
  alter vcode dc = $c
  let trip_c = trips[k]
  let q_lo = -trip_c / $gain_v * 0.9
  let q_hi = -trip_c / $gain_v * 1.1 + 0.2e-15
  let i_lo = q_lo / 10e-9
  let i_hi = q_hi / 10e-9
  set i_lo_v = $&i_lo
  set i_hi_v = $&i_hi
  echo "confirm $c 0.9 $&q_lo"
  echo "confirm $c 1.1 $&q_hi"
  alter @iq[pulse] = [ 0 $i_lo_v 3u 1n 1n 9n 1 ]
  tran 5n 12u 0 10n
  wrdata confirm_lo_$c v(hit) v(out)
  alter @iq[pulse] = [ 0 $i_hi_v 3u 1n 1n 9n 1 ]
  tran 5n 12u 0 10n
  wrdata confirm_hi_$c v(hit) v(out)
  let k = k + 1
end
.endc
.end
