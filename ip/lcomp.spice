* ==================================================================================================
* lcomp.spice: leakage compensation servo on CSAIN
* ==================================================================================================
* SH1 rests above VREF1 by 8*Rsh1 times Rf's current, so the servo integrates that difference and
* sinks the detector's DC current off CSAIN until Rf carries none. Sensing SH1 rather than CSAOUT
* makes the servo integrate charge: while Rf and its Rp copies saturate after a large hit, SH1 stays
* within 8*Isat*Rsh1 (~5 mV) of VREF1, where CSAOUT would sit up to 1 V off and wind the servo up.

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
XMPO LCG NA VDD VDD sg13_hv_pmos w=10u l=20u ng=1
XMPM NM NB VDD VDD sg13_hv_pmos w=10u l=20u ng=1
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
* weak inversion from 0.1 to ~30 nA. Its shot noise 2qI is the leakage's own again. A small drain
* keeps the capacitance that CSAIN sees to VSS under 1 fF
XMS CSAIN LCG VSS VSS sg13_hv_nmos w=1u l=10u ng=1

*** estimated wire loads
* the sink's wire to CSAIN runs over an n-well on VDD, which CSAIN follows, so that it adds nothing
* to what CSAIN sees to VSS
XCW1 CSAIN VDD cparasitic c=10f
XCW2 LCG VSS cparasitic c=10f
.ends lcomp
