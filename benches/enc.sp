* gadrix enc bench
* ==================================================================================================
* enc.sp: ENC from .noise through the shaper
* ==================================================================================================
.param vdd=3.3 cdet=10p ileak=1n ibias=10u qin=1f tq=2u
.include benches/lib/fixture.spice
.include benches/lib/tester_idle.spice
.include ip/csa.spice
.include ip/shaper.spice
.include ip/gadrix.spice
.include benches/lib/channel.spice
.control
set wr_singlescale
set wr_vecnames
* output noise with the leakage's shot noise
noise v(out) iq dec 20 1 100meg 1
setplot noise2
print all > enc_parts.txt
setplot noise1
wrdata enc_noise.dat onoise_spectrum
* peak per electron from a 1 fC hit in the same deck (design review D11), 40 fC beside it
save v(out)
set tq_s = 2e-6
foreach q 1 40
  let ii = $q * 1e-15 / 10e-9
  alter @iq[pulse] = [ 0 $&ii $tq_s 1n 1n 9n 1 ]
  tran 2n 6u 0 2n
  let hq = $q * 1e-15
  echo "hit $&hq C at $tq_s s"
  wrdata enc_$q v(out)
end
.endc
.end
