* gadrix overload bench (design review L4)
* ==================================================================================================
* overload.sp: small hits after a 500 fC overload
* ==================================================================================================
.param vdd=3.3 cdet=10p ileak=1n ibias=10u qin=10f tq=10u
.include benches/lib/fixture.spice
.include benches/lib/tester_idle.spice
.include ip/csa.spice
.include ip/shaper.spice
.include ip/gadrix.spice
.include benches/lib/channel.spice

*** overload and probes
* IQ gives the 10 fC reference before the overload. IOV puts 500 fC at 30 us, and IPR 10 fC probes
* 0.1, 0.3, 1 and 2 ms after it, each 10 ns long.
IOV vdd csain pwl(0 0 30u 0 30.001u 50u 30.01u 50u 30.011u 0)
IPR vdd csain pwl(0 0 130u 0 130.001u 1u 130.01u 1u 130.011u 0 330u 0 330.001u 1u 330.01u 1u
+ 330.011u 0 1030u 0 1030.001u 1u 1030.01u 1u 1030.011u 0 2030u 0 2030.001u 1u 2030.01u 1u 2030.011u 0)

.control
set wr_singlescale
set wr_vecnames
save v(out)
tran 20n 2.05m 0 100n
wrdata overload.dat v(out)
echo "overload 5e-13 C at 3e-05 s"
echo "hit 1e-14 C at 1.3e-04 s"
echo "hit 1e-14 C at 3.3e-04 s"
echo "hit 1e-14 C at 1.03e-03 s"
echo "hit 1e-14 C at 2.03e-03 s"
.endc
.include benches/lib/hit.ctl
.end
