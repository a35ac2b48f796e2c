* gadrix linearity bench
* ==================================================================================================
* linearity.sp: linearity over 0 to 50 fC
* ==================================================================================================
.param vdd=3.3 cdet=10p ileak=1n ibias=10u qin=0 tq=2u
.include benches/lib/fixture.spice
.include benches/lib/tester_idle.spice
.include ip/csa.spice
.include ip/shaper.spice
.include ip/gadrix.spice
.include benches/lib/channel.spice
.control
set wr_singlescale
set wr_vecnames
* One short run a charge, because hits 5 tau_f apart would pile up (design review D9).
save v(out)
set tq_s = 2e-6
foreach q 0 1 2 5 10 20 30 40 50
  let ii = $q * 1e-15 / 10e-9
  alter @iq[pulse] = [ 0 $&ii $tq_s 1n 1n 9n 1 ]
  tran 5n 6u 0 5n
  wrdata lin_$q v(out)
  let hq = $q * 1e-15
  echo "hit $&hq C at $tq_s s"
end
.endc
.end
