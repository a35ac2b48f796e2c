* shot noise of the bench fixture's leakage
* ==================================================================================================
* shot_density.sp: the fixture's shot-noise density at three temperatures
* ==================================================================================================
.param vdd=3.3 cdet=10p ileak=1n ibias=10u qin=0 tq=1u
.include ../../benches/lib/fixture.spice
* CSAIN to ground through a noiseless 1 Mohm, so the density is sqrt(2qI)*1 Mohm
RLOAD csain 0 1meg noisy=0
ROUT out 0 1meg noisy=0
RIB ibias 0 1k noisy=0
.control
foreach tc 0 27 70
  option temp = $tc
  noise v(csain) iq lin 3 10 30
  let dens = onoise_total / sqrt(20)
  echo "shot_density_$tc = $&dens"
end
.endc
.end
