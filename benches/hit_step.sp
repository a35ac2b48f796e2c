* gadrix discriminator supply-step bench
* ==================================================================================================
* hit_step.sp: 10 mV supply steps of either sign, threshold near 2 fC; power
* ==================================================================================================
.param vdd=3.3 cdet=10p ileak=1n ibias=10u qin=0 tq=3u capp=0 code=7 trim=16
.include benches/lib/supply_fixture.spice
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
echo "mark_vdd = $&vdd_v"
save v(out) v(hit) v(vdd) i(vdd)
let step_high = vdd_v + 0.01
let step_low = vdd_v - 0.01
alter @vdd[pwl] = [ 0 $&vdd_v 2u $&vdd_v 2.1u $&step_high 1 $&step_high ]
tran 5n 14u 0 10n
wrdata step_pos.dat v(hit) v(out) v(vdd)
meas tran i_rest avg i(vdd) from=0.5u to=1.9u
let p_total = -i_rest * vdd_v * 1e3
echo "mark_power_mw = $&p_total"
alter @vdd[pwl] = [ 0 $&vdd_v 2u $&vdd_v 2.1u $&step_low 1 $&step_low ]
tran 5n 14u 0 10n
wrdata step_neg.dat v(hit) v(out) v(vdd)
.endc
.end
