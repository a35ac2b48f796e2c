* gadrix threshold DAC bench
* ==================================================================================================
* dac.sp: VTH against code and trim, the discriminator's trips, power
* ==================================================================================================
.param vdd=3.3 ibias=10u code=0 trim=16
VDD vdd 0 {vdd}
* the bench's bias current, as the fixture's
IBIAS vdd ibias {ibias}
RIBIAS vdd ibias 10meg
.include benches/lib/registers.spice

* bias, with the channel's outputs idle
xbias ibias vdd 0 vdd vdd vdd vdd vdd ib_dac_b ib_cmp_b vdd 0 bias
VMDAC ib_dac_b ib_dac 0
VMCMP ib_cmp_b ib_cmp 0

* DAC with its threshold reference, and the discriminator, on supplies of their own, for their power
VDDA vdda vdd 0
VDDC vddc vdd 0
xref ib_ref vdda refg refg vdda 0 bandgap
xdac d0 d1 d2 d3 d4 d5 d6 t0 t1 t2 t3 t4 vth ib_ref ib_dac vdda 0 thdac
xdisc cmpin vth hit ib_cmp vddc 0 discriminator
CHIT hit 0 50f

* OUT's source: the follower and the channel's load
* VIN rests 1.3 V below VDD, above VTH at every code and corner. A DC analysis that started within
* about 30 mV of the discriminator's trip did not always converge (failure log, section 9), so
* every sweep starts far from it.
VIN vin 0 {vdd - 1.3}
RIN vin cmpin 1.6k
CIN cmpin 0 10p

.control
set wr_singlescale
set wr_vecnames
set numdgt=10
let vdd_v = @vdd[dc]
let vin_rest = vdd_v - 1.3
echo "mark_vdd = $&vdd_v"

* VTH and VREST against code, trim at mid
dc vcode 0 127 1
wrdata codes.dat v(code) v(vth) v(xdac.s)
* against trim, code 0
alter vcode dc = 0
dc vtrim 0 31 1
wrdata trims.dat v(trim) v(vth) v(xdac.s)
alter vtrim dc = 16

* the discriminator's trips at a low and a high code: down from VIN's rest to 30 mV below VTH, then
* up from 0.3 V below VTH to 30 mV above it, each in one sweep from a point far from the trip
foreach c 0 100
  alter vcode dc = $c
  op
  let vth_c = v(vth)
  let top = vth_c + 0.03
  let bottom = vth_c - 0.03
  let far = vth_c - 0.3
  set top_v = $&top
  set bottom_v = $&bottom
  set far_v = $&far
  echo "mark_vth_$c = $&vth_c"
  dc vin $&vin_rest $bottom_v -0.1m
  wrdata trip_down_$c v(vin) v(hit)
  dc vin $far_v $top_v 0.1m
  wrdata trip_up_$c v(vin) v(hit)
end

* power at a mid code, OUT at rest above VTH
alter vcode dc = 64
op
let p_dac = (-i(vdda) + i(vmdac)) * vdd_v * 1e6
let p_disc = (-i(vddc) + i(vmcmp)) * vdd_v * 1e6
echo "mark_p_dac_uw = $&p_dac"
echo "mark_p_disc_uw = $&p_disc"
.endc
.end
