* gadrix linearity_nodes bench
* ==================================================================================================
* linearity_nodes.sp: where along the channel the gain compresses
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

*** one short run a charge
save v(out) v(xdut.csaout) v(xdut.xcore.sh1) v(xdut.xcore.sh2)
set tq_s = 2e-6
foreach q 0 1 2 5 10 20 30 40 50
  let ii = $q * 1e-15 / 10e-9
  alter @iq[pulse] = [ 0 $&ii $tq_s 1n 1n 9n 1 ]
  tran 2n 6u 0 2n
  let csaout = v(xdut.csaout)
  let sh1 = v(xdut.xcore.sh1)
  let sh2 = v(xdut.xcore.sh2)
  wrdata nodes_$q v(out) csaout sh1 sh2
  let hq = $q * 1e-15
  echo "hit $&hq C at $tq_s s"
end
.endc
.end
