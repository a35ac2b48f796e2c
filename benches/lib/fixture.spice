* ==================================================================================================
* fixture.spice: supply, bias, detector and load of the benches
* ==================================================================================================
* The bench around the channel, shared by the decks: supply, bias current, detector, output load.
* A deck sets these .params before including it (signoff's own last .param vdd wins):
*   vdd   supply [V]             cdet  detector capacitance [F]     ileak  detector leakage [A]
*   qin   charge of the hit [C]  tq    time the hit starts [s]
* The charge arrives as a 10 ns current pulse (1 ns edges, 9 ns flat: 10 ns of full current).

VDD vdd 0 {vdd}
* IBIAS: 10 uA from a current source with 10 Mohm across it, drawn from VDD (power counts it).
IBIAS vdd ibias {ibias}
RIBIAS vdd ibias 10meg

* Detector: its capacitance, its leakage (positive charge into CSAIN) and the hit.
CDET csain 0 {cdet}
ILEAK 0 csain {ileak}
IQ 0 csain dc 0 ac 0 pulse(0 {qin/10n} {tq} 1n 1n 9n 1)

* The leakage's shot noise 2qI for .noise (ngspice's current sources are silent): a resistor of
* 2kT/(qI) makes 4kT/R = 2qI; it carries no DC current, the zero-volt source senses its noise current
* and FSHOT copies it into CSAIN. tc1 = 1/300.15 K keeps R proportional to the absolute temperature
* from tnom = 27 C, so the density stays 2qI at every corner (tests/cases/shot_density.sp checks it).
RSHOT nshot 0 {2*1.380649e-23*300.15/(1.602176634e-19*max(ileak, 1e-15))} tc1={1/300.15}
VSHOT nshot 0 0
FSHOT 0 csain VSHOT 1

* Next stage: OUT drives 10 pF.
COUT out 0 10p

* D10: no value from an operating point that ngspice found only by its transient fallback. The
* fallback is cut to 20 ps from zero, far too short to settle this circuit, so such a run fails the
* decks' baseline-drift and level checks and prints no figure (signoff also notes the fallback).
.control
optran 1 1 1 10p 20p 0
.endc
