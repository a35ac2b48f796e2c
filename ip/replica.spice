* gadrix replica: VREF1 (a copy of CSAIN), VGF (gate of Rf and of the Rp copies) and VREF2.
*
* VREF1. Four fingers of M1 (sg13_hv_pmos 25u x 0.5u each, separate instances XMC1..XMC4) run
* at M1's current density, 200 uA / 48 fingers = 4.17 uA a finger, so K = I1/Icopy = 48/4 = 12.
* They sit in a copy of the CSA's folded input: their drain D (the fold copy) is held at VFOLD by the
* NMOS cascode XMK, which carries the fold current IL = 3.33 uA up to its drain G; G is also the
* fingers' gate. The sink XMS takes IS = 20 uA out of D, so the fingers carry IS - IL = 16.67 uA
* (the CSA's ratio: M3 240 uA, fold 40 uA, M1 200 uA) and G = VDD - Vsg(M1 at its density and Vsd).
* Matching (A_vt(hv pmos) = 4.5 mV*um): 4 fingers, 50 um^2 -> sigma 0.64 mV; the mirrors that set
* IS - IL ~0.5 % -> 0.3 mV; M1 itself (one instance: the kit's 3 nm dl draw is 0.6 % of L) ~0.4 mV.
* The first cut's stand-alone mismatch run (tt, 40 seeds, not kept) gave sigma(VREF1 - M1's gate)
* ~1.0 to 1.15 mV: 2 mV at 3 sigma is NOT met
* (the undershoot_mismatch row carries its effect); to add fingers, copy XMC4 and scale XMS (5/3 uA a unit) and XML.
* VREF1 moves -4 mV per V of fold level (the fingers' Vsd): 0.4 mV per 0.1 V of fold mismatch.
* The fold level: VFOLD = IX*RFOLD, set by the diode XMKD (same density as XMK, same body bias)
* standing on RFOLD. To move it, change .param vfold below (RFOLD follows).
*
* VGF. Ten separate Rf devices (sg13_hv_pmos W=2u L=10u, body VDD) XRB1..XRB10, source at G (the
* copy of CSAIN), gate and drain on VGFU, carry 10 x Isat; XMB (a 1/200 copy of the 5 uA
* reference) sinks that plus IND (~1 nA, the VGF filter's bias, see below). The bank is in
* weak-inversion saturation (Vsd = Vsg ~0.86 V >> 4 Ut), so an Rf device with the same Vsg has
* Isat = I(bank)/10 at every corner: Isat follows IB_REP only (1.86 / 1.98 / 2.18 nA at
* ss_cold / tt / ff_hot in the first cut's stand-alone bench, not kept).
*
* VREF2 = (V_T + G2*VREF1)/(1 + G2). V_T = 0.8*VDD from RT (1 Mohm) over RBT (4 Mohm): Thevenin
* 0.8*VDD behind 0.8 Mohm. RA (V_T to VREF2) + 0.8 Mohm = G2 * RB (RB = VREF2 to G, 1 Mohm). G2 is
* set once, in .param g2 below. The divider's current, |V_T - VREF1|/8.2 Mohm <= 15 nA at the
* corners, flows into G, whose impedance is 1/gm of the four fingers (3.4 kohm): <= 0.05 mV on
* VREF1. The bank's 20 nA out of G moves it by 0.07 mV. Both are inside the bench's VREF1 figure.
*
* Filters: each output behind a MOS pseudo-resistor biased in weak inversion from the bank (so
* its R = Ut/Isat tracks over the corners) and a 2 pF cap_cmim: R 1.2-1.7 Gohm (VREF1),
* 1.3-5.9 Gohm (VREF2), 5.9-8.9 Gohm (VGF) over ss_cold..ff_hot: corners 13-66 Hz.
* Start-up: each filter charges at ~Isat of its device (tens of pA into 2 pF, ~0.1-0.3 s).
*
* Current: IB_REP 5 + IS 20 (holds IL) + PMOS reference 1.67 + IX 1.67 + V_T divider 0.66 = 29 uA.
.subckt replica IB_REP VGF VREF1 VREF2 VDD VSS
.param g2=7.757
.param vfold=1.2
* rppd: 260 ohm/sq, w = 1u (weff 1.006u) -> 258.4 ohm per um of length (plus ~70 ohm of heads); w = 0.5u
* resistors made ngspice's DC iteration fail (singular r3_cmc inner nodes), see docs/failures.md
.param rsq_um=258.4
.param lunit={500k/rsq_um}
*
* --- NMOS reference and sinks (L = 10 um; unit W = 4u at 1.67 uA, Vgs ~0.9 V, gm/ID ~6,
*     tools/gmid/tables/nmos_L10.txt vgs 0.90: id_w 0.48 uA/um, Vdsat 0.28 V; low gm/ID and
*     40 um^2 a unit for current matching: sigma(Vt) 7 mV*um/sqrt(40) = 1.1 mV a unit)
XMR0 IB_REP IB_REP VSS VSS sg13_hv_nmos w=12u l=10u ng=3
* IS = 20 uA out of the fold copy D (12 units, 480 um^2: sigma 0.16 %); Vds = VFOLD ~1.2 V
XMS D IB_REP VSS VSS sg13_hv_nmos w=48u l=10u ng=12
* 1.67 uA out of the PMOS reference diode
XMR1 PR IB_REP VSS VSS sg13_hv_nmos w=4u l=10u ng=1
* ~22 nA for the Rf bank (10 x ~2 nA) plus IND: W=0.3u L=50u (1/200 of the reference's W/L);
* strong inversion like the reference, so the ratio does not depend on Ut; Vds ~1.8 V
XMB VGFU IB_REP VSS VSS sg13_hv_nmos w=0.3u l=45u ng=1
*
* --- PMOS reference and sources (L = 2 um; unit W = 8u at 1.67 uA, Vsg ~0.8 V, gm/ID ~9,
*     tools/gmid/tables/pmos_L2.txt vgs 0.80: id_w 0.20 uA/um, Vdsat 0.16 V: low Vdsat because
*     XML's drain G sits only Vsg(M1) ~0.5 V below VDD at ff_hot)
XMLR PR PR VDD VDD sg13_hv_pmos w=8u l=2u ng=1
* IL = 3.33 uA into G (2 units); its error reaches the fingers as IL/(IS-IL) = 1/5
XML G PR VDD VDD sg13_hv_pmos w=16u l=2u ng=2
* IX = 1.67 uA into the cascode bias diode
XMX VCAS PR VDD VDD sg13_hv_pmos w=8u l=2u ng=1
*
* --- the M1 copy: 4 fingers of M1, 25u x 0.5u, at 4.17 uA each (M1's density; gm/ID ~17,
*     moderate inversion, tools/gmid/tables/pmos_L0.4.txt near vgs 0.60, the nearest length);
*     source and body VDD like M1, drain at the fold level like M1
XMC1 D G VDD VDD sg13_hv_pmos w=25u l=0.5u ng=1
XMC2 D G VDD VDD sg13_hv_pmos w=25u l=0.5u ng=1
XMC3 D G VDD VDD sg13_hv_pmos w=25u l=0.5u ng=1
XMC4 D G VDD VDD sg13_hv_pmos w=25u l=0.5u ng=1
* NMOS cascode (IL = 3.33 uA; W=2u L=1u, gm/ID ~10, tools/gmid/tables/nmos_L1.txt vgs 0.80:
* id_w 1.86 uA/um) and its bias diode at the same density (IX = 1.67 uA, W=1u): D = VFOLD
XMK G VCAS D VSS sg13_hv_nmos w=2u l=1u ng=1
XMKD VCAS VCAS NF VSS sg13_hv_nmos w=1u l=1u ng=1
XRFOLD NF VSS VSS rppd w=1u l={(vfold/1.6667u-140)/rsq_um*1u} b=0
* the loop G -> fingers -> D -> cascode -> G: dominant pole at G
XCG G VDD cap_cmim w=26u l=26u
*
* --- Rf bank: 10 separate Rf devices (W=2u L=10u, body VDD), weak inversion at ~2 nA each
*     (gm/ID ~25, tools/gmid/tables/pmos_L10.txt vgs 0.50-0.60); sigma(Vt) 1.0 mV each,
*     0.32 mV for the bank of ten -> ~0.9 % of Isat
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
*
* --- V_T = 0.8*VDD: RT = 2 units (1 Mohm), RBT = 8 units (4 Mohm), 0.66 uA at 3.3 V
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
* --- VREF2 divider: RB = 2 units (1 Mohm) from VREF2 to G; RA = 13 equal pieces,
*     RA = G2*RB - 0.8 Mohm (the Thevenin of V_T), i.e. 13 x (2*G2 - 1.6)/13 units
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
*
* --- output filters: a low-pass of a MOS pseudo-resistor and a 2 pF cap_cmim on each output.
* The pseudo-resistors are weak-inversion devices biased like the Rf bank, so their small-signal
* R = Ut/Isat tracks the bank over the corners (a zero-Vgs pseudo-resistor spans 3000x from
* ss_cold to ff_hot: ~10 Tohm at ss_cold left no DC operating point).
* VREF1 and VREF2: one long PMOS each, W=0.3u L=240u (the channel of 24 series W=0.3u L=10u, in one
* device so that the stack has no floating inner nodes), body VDD, gate on VGFU, so Vsg = the
* bank's: Isat ~18 pA, R = Ut/Isat ~1.4 Gohm, corner ~57 Hz with 2 pF (weak inversion, gm/ID ~25,
* tools/gmid/tables/pmos_L10.txt vgs 0.5-0.6). Source on the unfiltered node (G or V2U).
XPF1 VREF1 VGFU G VDD sg13_hv_pmos w=0.3u l=240u ng=1
XCF1 VREF1 VSS cap_cmim w=36.5u l=36.5u
XPF3 VREF2 VGFU V2U VDD sg13_hv_pmos w=0.3u l=400u ng=1
XCF3 VREF2 VSS cap_cmim w=36.5u l=36.5u
* VGF: one long NMOS W=0.3u L=100u, gate on VGN = VGFU + Vgs of the diode XND (W=10u L=10u, source
* on VGFU, so the same body bias), fed with IND ~2.5 nA by XMQ (PMOS W=0.3u L=60u from the
* reference PR, 1/650 of it). The filter device runs at 1/333 of XND's density: ~8 pA, R ~3 Gohm.
* (No PMOS copy of the bank fits below VGFU: VGFU is only ~1.3 V above VSS at ss_cold.)
* IND leaves through VGFU, so the sink stack carries the bank's 10 x Isat plus IND.
XMQ VGN PR VDD VDD sg13_hv_pmos w=0.3u l=150u ng=1
XND VGN VGN VGFU VSS sg13_hv_nmos w=10u l=10u ng=1
XPF2 VGF VGN VGFU VSS sg13_hv_nmos w=0.3u l=100u ng=1
XCF2 VGF VSS cap_cmim w=36.5u l=36.5u
*
* estimated wire loads
XCW1 G VSS cparasitic c=20f
XCW2 D VSS cparasitic c=20f
XCW3 VGFU VSS cparasitic c=20f
XCW4 V2U VSS cparasitic c=20f
XCW5 VT VSS cparasitic c=20f
XCW6 IB_REP VSS cparasitic c=20f
.ends replica
