* gadrix enc bench: .noise at OUT from 1 Hz to 100 MHz with the leakage's shot noise, over the peak per
* ==================================================================================================
* enc.sp: ENC from .noise through the shaper
* ==================================================================================================
* electron of a 1 fC transient in the same deck (design review D11; a 40 fC one is printed beside it);
* and the share of the CSA's degenerated sources in the output noise power (figures from
* benches/measure.py)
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
noise v(out) iq dec 20 1 100meg 1
setplot noise2
print all > enc_parts.txt
setplot noise1
wrdata enc_noise.dat onoise_spectrum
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
