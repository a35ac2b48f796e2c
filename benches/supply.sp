* gadrix supply bench
* ==================================================================================================
* supply.sp: OUT against supply steps, ramps and noise
* ==================================================================================================
.param vdd=3.3 cdet=10p ileak=1n ibias=10u qin=40f tq=3u capp=0
.include benches/lib/supply_fixture.spice
.include ip/csa.spice
.include ip/shaper.spice
.include ip/gadrix.spice
.include benches/lib/channel.spice
.control
set wr_singlescale
set wr_vecnames
let vdd_v = @vdd[dc]
let c_det = @cdet[capacitance]
let hit_pp = @iq[pulse]
let t_hit = hit_pp[2]

* supply events
let ramp_v = 0.01
let rest_from = 1u
let rest_to = 2u
let ramp_from = 2u
let ramp_to = 7u
let read_from = 11u
let read_to = 12u
let step_v = 0.01
let step_at = 2u
let step_edge = 100n
let window = 12u
echo "mark_ramp_v = $&ramp_v"
echo "mark_rest_from_s = $&rest_from"
echo "mark_rest_to_s = $&rest_to"
echo "mark_ramp_from_s = $&ramp_from"
echo "mark_ramp_to_s = $&ramp_to"
echo "mark_read_from_s = $&read_from"
echo "mark_read_to_s = $&read_to"
echo "mark_step_v = $&step_v"
echo "mark_step_at_s = $&step_at"
echo "mark_step_edge_s = $&step_edge"
echo "mark_window_s = $&window"
let ramp_stop = read_to + 100n
let step_stop = step_at + window + 100n
let step_top = step_at + step_edge
let v_low = vdd_v
let ramp_high = vdd_v + ramp_v
let step_high = vdd_v + step_v
let step_low = vdd_v - step_v

* runs 1 and 2: 40 fC for the gain, 1 fC for the peak per electron
save v(out)
foreach q 40 1
  let ii = $q * 1e-15 / 10e-9
  alter @iq[pulse] = [ 0 $&ii $&t_hit 1n 1n 9n 1 ]
  tran 5n 8u 0 5n
  let hq = $q * 1e-15
  echo "hit $&hq C at $&t_hit s"
  wrdata hit_$q v(out)
end
alter @iq[pulse] = [ 0 0 $&t_hit 1n 1n 9n 1 ]

* run 3: slow ramp, for OUT's transfer from VDD
alter @vdd[pwl] = [ 0 $&v_low $&ramp_from $&v_low $&ramp_to $&ramp_high 1 $&ramp_high ]
save v(out) v(vdd)
tran 5n $&ramp_stop 0 5n
wrdata ramp.dat v(out) v(vdd)

* runs 4 and 5: steps of either sign
alter @vdd[pwl] = [ 0 $&v_low $&step_at $&v_low $&step_top $&step_high 1 $&step_high ]
tran 5n $&step_stop 0 5n
wrdata step_pos.dat v(out) v(vdd)
alter @vdd[pwl] = [ 0 $&v_low $&step_at $&v_low $&step_top $&step_low 1 $&step_low ]
tran 5n $&step_stop 0 5n
wrdata step_neg.dat v(out) v(vdd)

* run 6: the positive step with TEST_EN held high
alter @vdd[pwl] = [ 0 $&v_low $&step_at $&v_low $&step_top $&step_high 1 $&step_high ]
alter @vten[dc] = $&vdd_v
tran 5n $&step_stop 0 5n
wrdata step_tester.dat v(out) v(vdd)
alter @vten[dc] = 0

* run 7: the positive step with the detector on VSS
alter @cdet[capacitance] = 0
alter @cdets[capacitance] = $&c_det
tran 5n $&step_stop 0 5n
wrdata step_vss.dat v(out) v(vdd)
alter @cdets[capacitance] = 0
alter @cdet[capacitance] = $&c_det
alter @vdd[pwl] = [ 0 $&v_low 1 $&v_low ]

* supply noise: RSUP's 4kTR through ESUP, 10 nV/rtHz at every corner
let kelvin = @rsup[temp] + 273.15
let esup_gain = sqrt(300.15 / kelvin)
echo "mark_kelvin = $&kelvin"
alter @esup[gain] = $&esup_gain
delete all
noise v(vdd) iq dec 1 1k 10k 1
setplot previous
let density = onoise_spectrum[0]
echo "mark_supply_density = $&density"

* runs 8 and 9: output noise with and without the supply's
noise v(out) iq dec 20 1 100meg 1
echo "mark_noise_supply_total = $&onoise_total"
setplot previous
wrdata noise_supply.dat onoise_spectrum
alter @esup[gain] = 0
noise v(out) iq dec 20 1 100meg 1
echo "mark_noise_total = $&onoise_total"
setplot previous
wrdata noise.dat onoise_spectrum
.endc
.end
