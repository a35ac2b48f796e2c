* ==================================================================================================
* supply_fixture.spice: the fixture with a steppable, noisy supply
* ==================================================================================================
* fixture.spice's parts, with the supply split for the supply bench. A deck must set vdd [V], cdet
* [F], ileak [A], qin [C] and tq [s] with .param before including this file. Signoff's own last
* .param vdd wins.

* supply: steps through VDD's PWL, noise through ESUP
* VDD's PWL is flat at {vdd} until a deck alters it. ESUP's gain is 0 here: the deck sets it to
* sqrt(300.15 K/T) once the temperature is known, which keeps RSUP's 4kTR at (10 nV)^2/Hz at
* every corner. RSUP carries no current, so ESUP is silent in DC and transient runs.
VDD vddi 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
ESUP vdd vddi nsup 0 0
RSUP nsup 0 {1e-16/(4*1.380649e-23*300.15)}

* bias current from VDD
IBIAS vdd ibias {ibias}
RIBIAS vdd ibias 10meg

* detector and hit
* Two detector capacitors: CDET returns to VDD (as in fixture.spice) and CDETS to VSS. A deck
* swaps their values with alter.
CDET csain vdd {cdet}
CDETS csain 0 0

* the application's pad and ESD diode
* CSAIN may see 40 fF to VSS in all. The IP's own share is about 1.4 fF (the servo sink's drain, the
* core's wires to IB_CSA and NG3), which leaves 38.6 fF to the pad and its ESD diode. capp is 0 for
* the IP alone, 38.6 fF for the whole budget.
CAPP csain 0 {capp}
ILEAK vdd csain {ileak}
IQ vdd csain dc 0 ac 0 pulse(0 {qin/10n} {tq} 1n 1n 9n 1)

* leakage shot noise
RSHOT nshot 0 {2*1.380649e-23*300.15/(1.602176634e-19*max(ileak, 1e-15))} tc1={1/300.15}
VSHOT nshot 0 0
FSHOT vdd csain VSHOT 1

* next stage load
COUT out 0 10p

* tester pins, idle, through 50 ohm
VTEN ten_src 0 0
RTEN ten_src test_en 50
VTIN tin_src 0 0
RTIN tin_src test_in 50

* transient fallback too short to use
.control
optran 1 1 1 10p 20p 0
.endc
