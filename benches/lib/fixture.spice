* ==================================================================================================
* fixture.spice: supply, bias, detector and load of the benches
* ==================================================================================================
* A deck must set vdd [V], cdet [F], ileak [A], qin [C] and tq [s] with .param before including this
* file. Signoff's own last .param vdd wins.

VDD vdd 0 {vdd}
* bias current from VDD, so the power includes it
IBIAS vdd ibias {ibias}
RIBIAS vdd ibias 10meg

* detector and hit
* The detector returns to VDD, the rail that M1's source and CSAIN follow. The leakage is positive
* charge into CSAIN. The hit is a 10 ns current pulse (1 ns edges, 9 ns flat, the same charge as
* 10 ns of full current).
CDET csain vdd {cdet}
ILEAK vdd csain {ileak}
IQ vdd csain dc 0 ac 0 pulse(0 {qin/10n} {tq} 1n 1n 9n 1)

* The leakage's shot noise (2qI) comes from a resistor, because ngspice's current sources are
* silent in .noise. R = 2kT/(qI) makes 4kT/R = 2qI. It carries no DC current, VSHOT senses its noise
* current and FSHOT copies it into CSAIN. tc1 = 1/300.15 K keeps R proportional to the absolute
* temperature from tnom = 27 C, so the density stays 2qI at every corner.
RSHOT nshot 0 {2*1.380649e-23*300.15/(1.602176634e-19*max(ileak, 1e-15))} tc1={1/300.15}
VSHOT nshot 0 0
FSHOT vdd csain VSHOT 1

* next stage load
COUT out 0 10p

* D10: no value from an operating point that ngspice found only by its transient fallback. The
* fallback is cut to 20 ps from zero, far too short to settle this circuit, so such a run fails the
* baseline-drift and level checks and prints no figure.
.control
optran 1 1 1 10p 20p 0
.endc
