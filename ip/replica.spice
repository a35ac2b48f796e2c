* ==================================================================================================
* replica.spice: VREF1, VGF and VREF2 for the CSA and shaper
* ==================================================================================================

.subckt replica IB_REP VGF VREF1 VREF2 G GD VDD VSS
* GD is the loop's driven end (XML, XMK, XCG) and G its loads. The two are joined one level up, so
* that the loop bench can open the replica's loop there
* g2 must equal the shaper's G2. VREF2 = (V_T + G2*VREF1)/(1 + G2) with V_T = 0.8*VDD, so SH2 rests
* at V_T whatever Vsg(M1) does
.param g2=7.70
.param vfold=1.2
* rppd at w = 1u: 258.4 ohm per um of length, plus ~70 ohm of heads
.param rsq_um=258.4
.param lunit={500k/rsq_um}
*** NMOS reference and sinks
* L = 10 um, unit W = 4u at 1.67 uA, Vgs ~0.9 V, gm/ID ~6, Vdsat 0.28 V (nmos_L10 table at vgs 0.90,
* id_w 0.48 uA/um). Low gm/ID and 40 um^2 a unit for matching, sigma(Vt) 7 mV*um/sqrt(40) = 1.1 mV
* a unit
XMR0 IB_REP IB_REP VSS VSS sg13_hv_nmos w=12u l=10u ng=3
* IS = 20 uA out of the fold copy D (12 units, 480 um^2, sigma 0.16 %), Vds = VFOLD ~1.2 V
XMS D IB_REP VSS VSS sg13_hv_nmos w=48u l=10u ng=12
* 1.67 uA out of the PMOS reference diode
XMR1 PR IB_REP VSS VSS sg13_hv_nmos w=4u l=10u ng=1
* 10 nA for the Rf bank (10 x 1.0 nA), W/L 1/474 of the reference's. It is in strong inversion like
* the reference, so the ratio does not depend on Ut
XMB VGFU IB_REP VSS VSS sg13_hv_nmos w=0.3u l=94.8u ng=1
*** PMOS reference and sources
* L = 2 um, unit W = 8u at 1.67 uA, Vsg ~0.8 V, gm/ID ~9, Vdsat 0.16 V (pmos_L2 table at vgs 0.80,
* id_w 0.20 uA/um). The low Vdsat is needed because XML's drain G sits only Vsg(M1) ~0.5 V below VDD
* at ff_hot
XMLR PR PR VDD VDD sg13_hv_pmos w=8u l=2u ng=1
* IL = 3.33 uA into G (2 units). Its error reaches the fingers as IL/(IS-IL) = 1/5
XML GD PR VDD VDD sg13_hv_pmos w=16u l=2u ng=2
* IX = 1.67 uA into the cascode bias diode
XMX VCAS PR VDD VDD sg13_hv_pmos w=8u l=2u ng=1
*** M1 copy
* VREF1 copies CSAIN with 4 fingers of M1 (K = 12), 25u x 0.5u at 4.17 uA each, M1's density and
* gm/ID ~17 in moderate inversion (pmos_L0.4 table near vgs 0.60, the nearest length). Source and
* body are on VDD and the drain at the fold level, as in M1
XMC1 D G VDD VDD sg13_hv_pmos w=25u l=0.5u ng=1
XMC2 D G VDD VDD sg13_hv_pmos w=25u l=0.5u ng=1
XMC3 D G VDD VDD sg13_hv_pmos w=25u l=0.5u ng=1
XMC4 D G VDD VDD sg13_hv_pmos w=25u l=0.5u ng=1
* NMOS cascode (IL = 3.33 uA, W=2u L=1u, gm/ID ~10, nmos_L1 table at vgs 0.80, id_w 1.86 uA/um)
* and its bias diode at the same density (IX = 1.67 uA, W=1u) hold D at VFOLD
XMK GD VCAS D VSS sg13_hv_nmos w=2u l=1u ng=1
XMKD VCAS VCAS NF VSS sg13_hv_nmos w=1u l=1u ng=1
XRFOLD NF VSS VSS rppd w=1u l={(vfold/1.6667u-140)/rsq_um*1u} b=0
* dominant pole at G, in the loop through the fingers, D and the cascode
XCG GD VDD cap_cmim w=26u l=26u
*** Rf bank
* VGF is the gate of ten separate Rf devices (W=2u L=10u, body VDD) carrying 10 x 1.0 nA, so Rf and
* the Rp copies saturate at Isat ~1 nA at every corner. Weak inversion at ~1 nA each, gm/ID ~25
* (pmos_L10 table at vgs 0.50 to 0.60). sigma(Vt) 1.0 mV each, 0.32 mV for the bank, ~0.9 % of Isat
XRB1 VGFU VGFU G VDD sg13_hv_pmos w=2u l=10u ng=1
XRB2 VGFU VGFU G VDD sg13_hv_pmos w=2u l=10u ng=1
XRB3 VGFU VGFU G VDD sg13_hv_pmos w=2u l=10u ng=1
XRB4 VGFU VGFU G VDD sg13_hv_pmos w=2u l=10u ng=1
XRB5 VGFU VGFU G VDD sg13_hv_pmos w=2u l=10u ng=1
XRB6 VGFU VGFU G VDD sg13_hv_pmos w=2u l=10u ng=1
XRB7 VGFU VGFU G VDD sg13_hv_pmos w=2u l=10u ng=1
XRB8 VGFU VGFU G VDD sg13_hv_pmos w=2u l=10u ng=1
XRB9 VGFU VGFU G VDD sg13_hv_pmos w=2u l=10u ng=1
XRB10 VGFU VGFU G VDD sg13_hv_pmos w=2u l=10u ng=1
*** V_T divider
* V_T = 0.8*VDD, RT = 2 units (1 Mohm), RBT = 8 units (4 Mohm), 0.66 uA at 3.3 V
XRT1 VDD T1 VSS rppd w=1u l={lunit*1u} b=0
XRT2 T1 VT VSS rppd w=1u l={lunit*1u} b=0
XRBT1 VT T2 VSS rppd w=1u l={lunit*1u} b=0
XRBT2 T2 T3 VSS rppd w=1u l={lunit*1u} b=0
XRBT3 T3 T4 VSS rppd w=1u l={lunit*1u} b=0
XRBT4 T4 T5 VSS rppd w=1u l={lunit*1u} b=0
XRBT5 T5 T6 VSS rppd w=1u l={lunit*1u} b=0
XRBT6 T6 T7 VSS rppd w=1u l={lunit*1u} b=0
XRBT7 T7 T8 VSS rppd w=1u l={lunit*1u} b=0
XRBT8 T8 VSS VSS rppd w=1u l={lunit*1u} b=0
*** VREF2 divider
* RB = 2 units (1 Mohm) from VREF2 to G. RA = G2*RB - 0.8 Mohm (the Thevenin resistance of V_T), in
* 13 equal pieces of (2*G2 - 1.6)/13 units
XRD1 V2U A12 VSS rppd w=1u l={lunit*1u} b=0
XRD2 A12 G VSS rppd w=1u l={lunit*1u} b=0
XRA1 VT A1 VSS rppd w=1u l={lunit*(2*g2-1.6)/13*1u} b=0
XRA2 A1 A2 VSS rppd w=1u l={lunit*(2*g2-1.6)/13*1u} b=0
XRA3 A2 A3 VSS rppd w=1u l={lunit*(2*g2-1.6)/13*1u} b=0
XRA4 A3 A4 VSS rppd w=1u l={lunit*(2*g2-1.6)/13*1u} b=0
XRA5 A4 A5 VSS rppd w=1u l={lunit*(2*g2-1.6)/13*1u} b=0
XRA6 A5 A6 VSS rppd w=1u l={lunit*(2*g2-1.6)/13*1u} b=0
XRA7 A6 A7 VSS rppd w=1u l={lunit*(2*g2-1.6)/13*1u} b=0
XRA8 A7 A8 VSS rppd w=1u l={lunit*(2*g2-1.6)/13*1u} b=0
XRA9 A8 A9 VSS rppd w=1u l={lunit*(2*g2-1.6)/13*1u} b=0
XRA10 A9 A10 VSS rppd w=1u l={lunit*(2*g2-1.6)/13*1u} b=0
XRA11 A10 A11 VSS rppd w=1u l={lunit*(2*g2-1.6)/13*1u} b=0
XRA12 A11 A13 VSS rppd w=1u l={lunit*(2*g2-1.6)/13*1u} b=0
XRA13 A13 V2U VSS rppd w=1u l={lunit*(2*g2-1.6)/13*1u} b=0
*** output filters
* Each filter resistor is 10 Mohm of rhigh (w=0.5u l=3382u) and carries no DC current.
* VREF1's and VREF2's noise reaches OUT below the CR as kT/C times the gain to OUT (about
* (1 + G2)*A_buf) whatever R is, so C is sized by kT/C at 40 pF and 30 pF (design review F4)
XRF1 VREF1 G VSS rhigh w=0.5u l=3382u b=0
XCF1_1 VREF1 VDD cap_cmim w=57.74u l=57.74u
XCF1_2 VREF1 VDD cap_cmim w=57.74u l=57.74u
XCF1_3 VREF1 VDD cap_cmim w=57.74u l=57.74u
XCF1_4 VREF1 VDD cap_cmim w=57.74u l=57.74u
XCF1_5 VREF1 VDD cap_cmim w=57.74u l=57.74u
XCF1_6 VREF1 VDD cap_cmim w=57.74u l=57.74u
XCF1_7 VREF1 VDD cap_cmim w=57.74u l=57.74u
XCF1_8 VREF1 VDD cap_cmim w=57.74u l=57.74u
XRF3 VREF2 V2U VSS rhigh w=0.5u l=3382u b=0
XCF3_1 VREF2 VDD cap_cmim w=57.74u l=57.74u
XCF3_2 VREF2 VDD cap_cmim w=57.74u l=57.74u
XCF3_3 VREF2 VDD cap_cmim w=57.74u l=57.74u
XCF3_4 VREF2 VDD cap_cmim w=57.74u l=57.74u
XCF3_5 VREF2 VDD cap_cmim w=57.74u l=57.74u
XCF3_6 VREF2 VDD cap_cmim w=57.74u l=57.74u
* VGF: 2 pF. Rf and Rp pass a few nA, so VGF's noise is far below the leakage's shot noise
XRF2 VGF VGFU VSS rhigh w=0.5u l=3382u b=0
XCF2 VGF VDD cap_cmim w=36.5u l=36.5u
*** estimated wire loads
XCW1 G VSS cparasitic c=20f
XCW2 D VSS cparasitic c=20f
XCW3 VGFU VSS cparasitic c=20f
XCW4 V2U VSS cparasitic c=20f
XCW5 VT VSS cparasitic c=20f
XCW6 IB_REP VSS cparasitic c=20f
.ends replica
