* ==================================================================================================
* lcomp.spice: leakage compensation servo on CSAIN
* ==================================================================================================
* SH1 rests above VREF1 by 8*Rsh1 times Rf's current, so the servo integrates that difference and
* sinks the detector's DC current off CSAIN until Rf carries none. Sensing SH1 rather than CSAOUT
* makes the servo integrate charge: while Rf and its Rp copies saturate after a large hit, SH1 stays
* within 8*Isat*Rsh1 (~5 mV) of VREF1, where CSAOUT would sit up to 1 V off and wind the servo up.
* The sink can only sink, so a standing current of about 1.2 nA goes into CSAIN and the sink always
* takes it back. The offsets of the servo pair, ota #1 and VREF1 - CSAIN ask Rf for up to about
* 0.6 nA at rest, and without that current the sink would turn off below such a leakage and leave
* the loop open. An input offset small enough instead cannot hold the loop at no leakage at all.

.subckt lcomp CSAIN SH1 VREF1 IB_LC VDD VSS

*** bias
* 1 uA from the bias block into a wide diode at weak-moderate inversion
XMNB IB_LC IB_LC VSS VSS sg13_hv_nmos w=10u l=2u ng=1
* tail ~1 nA, W/L 1/1000 of the diode's
XMT TAIL IB_LC VSS VSS sg13_hv_nmos w=0.3u l=60u ng=1

*** servo amplifier
* NMOS pair in weak inversion, 0.5 nA each, gm ~15 nS. Each mV of offset here moves Rf's current
* by 0.19 nA, because SH1 - VREF1 is only 8*Rsh1 = 5.3 mV per nA of Rf, so the devices are large:
* 400 um^2, sigma 0.5 mV for the pair
XMA NA SH1 TAIL VSS sg13_hv_nmos w=20u l=20u ng=1
XMB NB VREF1 TAIL VSS sg13_hv_nmos w=20u l=20u ng=1
* PMOS diodes and their copies, 200 um^2 each (0.45 mV at the input)
XMPA NA NA VDD VDD sg13_hv_pmos w=10u l=20u ng=1
XMPB NB NB VDD VDD sg13_hv_pmos w=10u l=20u ng=1
XMPO CO NA VDD VDD sg13_hv_pmos w=10u l=20u ng=1
XMPM CM NB VDD VDD sg13_hv_pmos w=10u l=20u ng=1
* cascodes, gates on the ~0.7 V of the bias diode. A copy whose gate sits near VDD and whose drain
* sits at LCG (~0.4 V) leaks by GIDL, about 55 pS at ff_hot, which cut the servo's gain to ~280 and
* let OUT's rest move 0.1 fC from 1 to 10 nA. With the cascodes no gate-drain sees more than ~1 V,
* and the gain is ~10^4 at every corner. Both copies get one, so that their leakages still match
XMCO LCG IB_LC CO VDD sg13_hv_pmos w=10u l=10u ng=1
XMCM NM IB_LC CM VDD sg13_hv_pmos w=10u l=10u ng=1
* NMOS mirror turns side B's copy round into LCG, 400 um^2 each (0.5 mV at the input)
XMNM NM NM VSS VSS sg13_hv_nmos w=16u l=25u ng=1
XMNO LCG NM VSS VSS sg13_hv_nmos w=16u l=25u ng=1

*** integrator
* 20 pF on the sink's gate. With 8*Rsh1 = 5.3 Mohm from the sink to SH1 the loop crosses over near
* 120 Hz at 10 nA of leakage (the sink's gm ~0.3 uS), so that a 500 fC hit asks the sink for less
* than Rf's Isat of ~1 nA while it is taken back
XCI1 LCG VSS cap_cmim w=57.74u l=57.74u
XCI2 LCG VSS cap_cmim w=57.74u l=57.74u
XCI3 LCG VSS cap_cmim w=57.74u l=57.74u
XCI4 LCG VSS cap_cmim w=57.74u l=57.74u

*** sink
* weak inversion from 1 to ~30 nA. It carries the leakage plus the standing current, and its
* shot noise 2qI is theirs again. A small drain keeps the capacitance that CSAIN sees to VSS under
* 1 fF
XMS CSAIN LCG VSS VSS sg13_hv_nmos w=1u l=10u ng=1

*** standing current
* 1.1 to 1.4 nA over the corners (1.2 nA at tt), 1.8 times the largest offset demand or more.
* Its shot noise and the sink's share of it add 4q*1.2 nA, about 18000 e^2 to ENC^2 at tt.
* W/L 1/900 of the bias diode, 45 um^2 for matching
XMSN SD IB_LC VSS VSS sg13_hv_nmos w=0.5u l=90u ng=1
* PMOS mirror from VDD in weak inversion, 40 um^2 each. SD follows VDD through the 0.94 pF to VDD,
* so that a supply step leaves the current alone, and the mirror's input noise is filtered above
* ~6 kHz (1/gm ~26 Mohm), which leaves the output device's own shot noise in the shaper's band.
* The output drain and its gate-drain capacitance return to the n-well on VDD and to SD, both of
* which CSAIN follows, so they add nothing to what CSAIN sees to VSS
XMSD SD SD VDD VDD sg13_hv_pmos w=2u l=20u ng=1
XMSO CSAIN SD VDD VDD sg13_hv_pmos w=2u l=20u ng=1
XCSF SD VDD cap_cmim w=25u l=25u

*** estimated wire loads
* the sink's and the standing current's wire to CSAIN runs over an n-well on VDD, which CSAIN
* follows, so that it adds nothing to what CSAIN sees to VSS
XCW1 CSAIN VDD cparasitic c=10f
XCW2 LCG VSS cparasitic c=10f
* SD runs mostly over the mirror's n-well, a short piece to XMSN over the substrate
XCW3 SD VDD cparasitic c=5f
XCW4 SD VSS cparasitic c=2f
.ends lcomp
