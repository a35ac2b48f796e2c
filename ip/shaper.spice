* ==================================================================================================
* shaper.spice: pole-zero network and CR-(RC)^2 shaper
* ==================================================================================================
* The two networks are subckts of their own, so that the loop bench can open each ota's loop between
* its output and its network without a copy of the network.
* rppd is R = 70 ohm + 256.9 ohm/um * l at w = 1 um (typical corner) and cap_cmim is C = 1.5 fF/um^2
* times w*l plus 40 aF/um of perimeter. MINUS (the bottom plate) goes on the low-impedance side.
* SUM1, SUM2, X and SH1 follow VDD in band, so whatever they see to VSS is charged through Csh1 or
* Csh2 at a supply step, exactly like a hit. The resistors lie over an n-well on VDD (their third
* terminal) and the wires over VDD, so that their capacitance returns to VDD.

.subckt shnet1 CSAOUT SUM1 SH1 VGF VDD VSS
* tau = Cp*Rin1 = Rsh1*Csh1 = Rsh2*Csh2 = 0.4285 us, below the nominal 0.495 us, because the two
* otas' finite bandwidth (ota #2 works at a noise gain of 1+G2 ~8.8 in band) and the CSA's own rise
* add ~0.14 us. This centres the channel's peaking near 0.99 us (design review D6).
* Pole-zero (design review D3): Rf at rest (Isat ~1 nA, no current) is ~26.5 Mohm and tau_f = Rf*Cf
* ~13 us with Cf = 0.5 pF. N = 8 Rp devices make Rp = Rf/8 = 3.31 Mohm, and Cp*(Rp + Rin1) = tau_f
* at Cp = 3.855 pF.
* Cp, bottom plate on CSAOUT (driven by the CSA)
XCp X CSAOUT cap_cmim w=50.64u l=50.64u
* Rin1 = 111.2 kohm (432.6 squares). With Rsh1 it is the shaper's largest noise (4kT/R into SUM1)
XRin1 X SUM1 VDD rppd w=1u l=432.6u b=0
* Rp: 8 separate copies of the Rf device (same W, L, body on VDD, gate on VGF), drain on CSAOUT and
* source on SUM1, which ota #1 holds at VREF1 = CSAIN. Each sees Rf's terminal voltages, so
* I(Rp) = 8*I(Rf) at every instant although the device is not linear. Separate instances take their
* own mismatch draws, which average as 1/sqrt(8)
XRp1 CSAOUT VGF SUM1 VDD sg13_hv_pmos w=2u l=10u ng=1
XRp2 CSAOUT VGF SUM1 VDD sg13_hv_pmos w=2u l=10u ng=1
XRp3 CSAOUT VGF SUM1 VDD sg13_hv_pmos w=2u l=10u ng=1
XRp4 CSAOUT VGF SUM1 VDD sg13_hv_pmos w=2u l=10u ng=1
XRp5 CSAOUT VGF SUM1 VDD sg13_hv_pmos w=2u l=10u ng=1
XRp6 CSAOUT VGF SUM1 VDD sg13_hv_pmos w=2u l=10u ng=1
XRp7 CSAOUT VGF SUM1 VDD sg13_hv_pmos w=2u l=10u ng=1
XRp8 CSAOUT VGF SUM1 VDD sg13_hv_pmos w=2u l=10u ng=1
* first integrator, G1 = 6.0 (twice the nominal 3, as Cf is twice the nominal): Rsh1 = 667.2 kohm
* (2597 squares), Csh1 = 0.6422 pF (bottom plate on SH1)
XRsh1 SUM1 SH1 VDD rppd w=1u l=2596.9u b=0
XCsh1 SUM1 SH1 cap_cmim w=20.64u l=20.64u
* wire load on SUM1, where Cp, Rin1, 8 Rp devices, Rsh1, Csh1 and the ota gate meet
XCw1 SUM1 VDD cparasitic c=50f
.ends shnet1

.subckt shnet2 SH1 SUM2 SH2 VDD VSS
* Rin2 = 100 kohm (389 squares), ota #1's resistive load into ota #2's virtual ground
XRin2 SH1 SUM2 VDD rppd w=1u l=389u b=0
* second integrator: Rsh2 = 770.0 kohm (2997 squares), Csh2 = 0.5565 pF (bottom plate on SH2).
* G2 = Rsh2/Rin2 = 7.70 rather than the nominal 7.2, because the follower's gain is 0.83, not 0.85,
* and the otas and the CSA's loading (design review D4) take a few % of the peak. G2 centres the
* channel's gain near 19.6 mV/fC (design review D5). The replica's VREF2 divider uses the same G2
XRsh2 SUM2 SH2 VDD rppd w=1u l=2997.1u b=0
XCsh2 SUM2 SH2 cap_cmim w=19.21u l=19.21u
* wire load on SUM2
XCw2 SUM2 VDD cparasitic c=30f
.ends shnet2

.subckt shaper CSAOUT SH1 SH2 VGF VREF1 VREF2 IB_OTA1 IB_OTA2 VDD VSS
* ota #1, + on VREF1. SH1 rests at VREF1, where the leakage servo holds it, and rises with a hit
xn1 CSAOUT SUM1 SH1 VGF VDD VSS shnet1
xa1 VREF1 SUM1 SH1 IB_OTA1 VDD VSS ota
* ota #2, + on VREF2. SH2 rests at V_T = 0.8*VDD, less G2 times the otas' and the servo's offsets,
* and no longer moves with the leakage. It falls with a hit
xn2 SH1 SUM2 SH2 VDD VSS shnet2
xa2 VREF2 SUM2 SH2 IB_OTA2 VDD VSS ota
* wire load on SH1 (ota #1 output to Rsh1, Csh1 and Rin2)
XCw3 SH1 VDD cparasitic c=30f
.ends shaper
