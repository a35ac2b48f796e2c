* gadrix power bench
* ==================================================================================================
* power.sp: supply power from a quiet transient
* ==================================================================================================
.param vdd=3.3 cdet=10p ileak=1n ibias=10u qin=0 tq=30u
.include benches/lib/fixture.spice
.include benches/lib/tester_idle.spice
.include ip/csa.spice
.include ip/shaper.spice
.include ip/gadrix.spice
.include benches/lib/channel.spice
.control
set wr_singlescale
set wr_vecnames
save v(out) i(vdd)
tran 10n 20u 0 20n
wrdata power.dat v(out) i(vdd)
let supply = @vdd[dc]
echo "supply_v = $&supply"
.endc
.end
