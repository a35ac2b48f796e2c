* gadrix csa: charge-sensitive amplifier, single-ended folded cascode with a PMOS input.
* The fold current sink (M3) and its mirror reference are NMOS unit cells, each on its own rppd
* source-degeneration resistor Rs (drop ~0.8 V): a unit's drain noise is its device noise over
* (1+(gm+gmb)Rs)^2 plus Rs's own 4kT/Rs. The gates of M3 and of the PMOS load are low-pass filtered
* through MOS pseudo-resistors (design review D8): 2 pF each, and a pseudo-resistor that passes 13 pA
* (R ~2 Gohm, corner ~40 Hz) at every corner, its bias set by a current (see the filters below).
* Levels at tt (3.3 V, 27 C): CSAIN = VDD - Vsg(M1) ~ 2.67 V, fold node FOLD ~ 1.25 V, CSAOUT ~ CSAIN - 20 mV.
* Currents: M3 240 uA (12 units x 20 uA), M1 200 uA (= I3 - Iload), fold/load 40 uA, bias branches 20 uA.
* gm/ID points are read from tools/gmid/tables/{nmos,pmos}_L*.txt (|Vds| = 1 V, Vsb = 0, tt, 27 C).
* rppd: 260 ohm/sq, w = 1 um: a unit Rs is l = 155 um (39.9 kohm at tt).
*
* Ports: CSAIN CSAOUT CSAFB TEST_EN TEST_IN VGF IB_CSA IB_LOAD VDD VSS
*   IB_CSA : the bias block sources 5 uA into the NMOS reference diode (port at 1.73 V tt, 1.89 V ss_cold,
*            1.57 V ff_hot: the Rs drop 0.8 V + one Vgs, above the plan's ~1.6 V; the bias block's
*            PMOS outputs hold their current to within 0.6% up to 2.4 V)
*   IB_LOAD: the bias block sinks 5 uA out of the PMOS reference diode (port at VDD - 0.91 V tt, VDD - 0.98 V ss_cold)
*   CSAFB  : output-side end of Cf and Rf; joined to CSAOUT at the top level
*   VGF    : gate of Rf, from the replica (Rf's Isat ~ 2 nA)

.subckt csa CSAIN CSAOUT CSAFB TEST_EN TEST_IN VGF IB_CSA IB_LOAD VDD VSS

*** M1, input: 4 x (W=300u ng=12) = W 1200u L 0.5u ng 48 (25 um fingers), 200 uA.
* 0.17 uA/um, gm/ID ~17 (pmos_L0.4: Vsg 0.6 -> 18.3, moderate inversion), gm1 ~3.4 mS, Vsg ~0.63 V.
* Sets the series white noise (4kT*gamma/gm1) and, with W*L = 600 um^2, the flicker noise.
XM1A FOLD CSAIN VDD VDD sg13_hv_pmos w=300u l=0.5u ng=12
XM1B FOLD CSAIN VDD VDD sg13_hv_pmos w=300u l=0.5u ng=12
XM1C FOLD CSAIN VDD VDD sg13_hv_pmos w=300u l=0.5u ng=12
XM1D FOLD CSAIN VDD VDD sg13_hv_pmos w=300u l=0.5u ng=12

*** M3, fold current sink: 12 unit cells, each W=20u L=1u ng=4 (5 um fingers) on its own Rs = 39.9 kohm,
* 20 uA a unit (240 uA = M1 200 + fold 40). 1 uA/um, gm/ID ~11 (nmos_L1: Vgs 0.8 -> 9.3, 0.7 -> 14),
* gm+gmb ~0.25 mS a unit: (gm+gmb)*Rs ~ 10, so the device noise is divided by ~120 and Rs's 4kT/Rs
* (0.30 mS for the 12 together) remains: M3 + Rs are 6% of the output noise at tt. Rs drop 0.8 V; Vds3 ~0.45 V over vdsat ~0.17 V.
XM3_1  FOLD NG3 S3_1  VSS sg13_hv_nmos w=20u l=1u ng=4
XM3_2  FOLD NG3 S3_2  VSS sg13_hv_nmos w=20u l=1u ng=4
XM3_3  FOLD NG3 S3_3  VSS sg13_hv_nmos w=20u l=1u ng=4
XM3_4  FOLD NG3 S3_4  VSS sg13_hv_nmos w=20u l=1u ng=4
XM3_5  FOLD NG3 S3_5  VSS sg13_hv_nmos w=20u l=1u ng=4
XM3_6  FOLD NG3 S3_6  VSS sg13_hv_nmos w=20u l=1u ng=4
XM3_7  FOLD NG3 S3_7  VSS sg13_hv_nmos w=20u l=1u ng=4
XM3_8  FOLD NG3 S3_8  VSS sg13_hv_nmos w=20u l=1u ng=4
XM3_9  FOLD NG3 S3_9  VSS sg13_hv_nmos w=20u l=1u ng=4
XM3_10 FOLD NG3 S3_10 VSS sg13_hv_nmos w=20u l=1u ng=4
XM3_11 FOLD NG3 S3_11 VSS sg13_hv_nmos w=20u l=1u ng=4
XM3_12 FOLD NG3 S3_12 VSS sg13_hv_nmos w=20u l=1u ng=4
XRS3_1  S3_1  VSS VSS rppd w=1u l=155u b=0
XRS3_2  S3_2  VSS VSS rppd w=1u l=155u b=0
XRS3_3  S3_3  VSS VSS rppd w=1u l=155u b=0
XRS3_4  S3_4  VSS VSS rppd w=1u l=155u b=0
XRS3_5  S3_5  VSS VSS rppd w=1u l=155u b=0
XRS3_6  S3_6  VSS VSS rppd w=1u l=155u b=0
XRS3_7  S3_7  VSS VSS rppd w=1u l=155u b=0
XRS3_8  S3_8  VSS VSS rppd w=1u l=155u b=0
XRS3_9  S3_9  VSS VSS rppd w=1u l=155u b=0
XRS3_10 S3_10 VSS VSS rppd w=1u l=155u b=0
XRS3_11 S3_11 VSS VSS rppd w=1u l=155u b=0
XRS3_12 S3_12 VSS VSS rppd w=1u l=155u b=0

*** M3 reference (IB_CSA, 5 uA in): one finger of the unit cell, W=5u L=1u ng=1, same current density,
* on 4 unit resistors in series (159.6 kohm, 0.8 V): ratio 48, set mostly by the resistors.
XMR3 IB_CSA IB_CSA SR3 VSS sg13_hv_nmos w=5u l=1u ng=1
XRR3_1 SR3   SR3_a VSS rppd w=1u l=155u b=0
XRR3_2 SR3_a SR3_b VSS rppd w=1u l=155u b=0
XRR3_3 SR3_b SR3_c VSS rppd w=1u l=155u b=0
XRR3_4 SR3_c VSS   VSS rppd w=1u l=155u b=0

*** D8 gate filters: a pseudo-resistor and 2 pF on M3's gate (here), on the load's gate and on VB4
* (below). Each pseudo-resistor XMFn is a PMOS in weak inversion (W=0.3u L=45u, body on its source,
* the filter's input) whose gate sits on a bias twin XMDn: a diode-connected PMOS (W=10u L=1u, same
* source and body) carrying 20 nA. So each XMFn has the twin's Vsg, and saturates at 20 nA times
* (0.3/45)/(10/1) = 13 pA at every corner: R = Ut/Isat ~2 Gohm, corner ~40 Hz with 2 pF (<= 100 Hz,
* design review D8), set by a current rather than by a fixed Vsg (a fixed 0.3 V gave 2e9 ohm at
* ff_hot and 3e11 ohm at ss_cold, where the filter nodes sagged against picoamperes and the DC
* operating point was lost; docs/failures.md). The twins' 20 nA come from XMPB, a 1/250 copy of the
* load reference (W=0.3u L=15u against W=10u L=2u ng=2), turned round by the NMOS diode XMNB
* (W=1u L=10u, weak inversion, gm/ID ~25, tools/gmid/tables/nmos_L10.txt) into three sinks. Each
* twin takes its 20 nA from the filter's input: 0.4% of the 5 uA reference, a systematic shift.
XMPB NB IB_LOAD VDD VDD sg13_hv_pmos w=0.3u l=15u ng=1
XMNB NB NB VSS VSS sg13_hv_nmos w=1u l=10u ng=1
XMD3 Q3 Q3 IB_CSA IB_CSA sg13_hv_pmos w=10u l=1u ng=1
XMS3 Q3 NB VSS VSS sg13_hv_nmos w=1u l=10u ng=1
XMF3 NG3 Q3 IB_CSA IB_CSA sg13_hv_pmos w=0.3u l=45u ng=1
XCF3 NG3 VSS cap_cmim w=36.5u l=36.5u

*** M4, NMOS cascode, fold node to CSAOUT, 40 uA: W=24u L=0.5u ng=4 (6 um fingers), 1.7 uA/um,
* gm/ID ~14 (nmos_L0.45: Vgs 0.7 -> 14.6). gm4 ~0.55 mS against the fold-node capacitance sets the
* second pole; its noise is degenerated by the fold node's high impedance.
XM4 CSAOUT VB4 FOLD VSS sg13_hv_nmos w=24u l=0.5u ng=4

*** PMOS load, VDD to CSAOUT, 40 uA: 8 unit cells M5 (W=10u L=2u ng=2, 0.5 uA/um, gm/ID ~7,
* pmos_L2: Vsg 0.9 -> 7.1, vdsat ~0.2 V) with the cascode M6 on top.
* M5's gm 0.28 mS (noise ~0.19 mS of 4kT against M1's ~2 mS; 7% of the output noise at tt): undegenerated, since a resistor buys
* nothing below ~0.3 V of drop and CSAOUT leaves only VDD - 0.64 V at tt (0.5 V at ff_hot).
* W*L = 160 um^2 keeps its flicker a few % of M1's.
XM5_1 LS PG5 VDD VDD sg13_hv_pmos w=10u l=2u ng=2
XM5_2 LS PG5 VDD VDD sg13_hv_pmos w=10u l=2u ng=2
XM5_3 LS PG5 VDD VDD sg13_hv_pmos w=10u l=2u ng=2
XM5_4 LS PG5 VDD VDD sg13_hv_pmos w=10u l=2u ng=2
XM5_5 LS PG5 VDD VDD sg13_hv_pmos w=10u l=2u ng=2
XM5_6 LS PG5 VDD VDD sg13_hv_pmos w=10u l=2u ng=2
XM5_7 LS PG5 VDD VDD sg13_hv_pmos w=10u l=2u ng=2
XM5_8 LS PG5 VDD VDD sg13_hv_pmos w=10u l=2u ng=2
* M6, PMOS cascode: W=64u L=0.5u ng=8 (8 um fingers), 0.63 uA/um, gm/ID ~12 (pmos_L0.4: Vsg 0.7 -> 11.8),
* vdsat ~0.15 V; Vsd 0.32 V at tt, 0.21 V at ff_hot (vdsat 0.16 V there).
XM6 CSAOUT VB6 LS VDD sg13_hv_pmos w=64u l=0.5u ng=8

*** Load reference (IB_LOAD, 5 uA out): PMOS diode, one M5 unit cell (ratio 8).
XMR5 IB_LOAD IB_LOAD VDD VDD sg13_hv_pmos w=10u l=2u ng=2
*** D8 gate filter of the load: pseudo-resistor and bias twin as XMF3, input IB_LOAD, 2 pF to VDD.
XMD5 Q5 Q5 IB_LOAD IB_LOAD sg13_hv_pmos w=10u l=1u ng=1
XMS5 Q5 NB VSS VSS sg13_hv_nmos w=1u l=10u ng=1
XMF5 PG5 Q5 IB_LOAD IB_LOAD sg13_hv_pmos w=0.3u l=45u ng=1
XCF5 PG5 VDD cap_cmim w=36.5u l=36.5u

*** Cascode gate biases, 5 uA each.
* VB4: an M5 unit cell (gate on the load reference) sources 5 uA into a diode copy of M4 (1/8: W=3u
* L=0.5u ng=1, same density) over 4 unit Rs (0.8 V, as M3's Rs) plus RX (89.7 kohm, 0.45 V = Vds3):
* the fold node sits at ~1.25 V and tracks the Rs drop.
XMB4P VB4R IB_LOAD VDD VDD sg13_hv_pmos w=10u l=2u ng=2
XRB4T VB4R VB4T VSS rppd w=1u l=233u b=0
XMB4 VB4T VB4R SB4 VSS sg13_hv_nmos w=3u l=0.5u ng=1
* VB4 filter (as D8): the branch's current noise times its 250 kohm chain is ~150 nV/rtHz on VB4R,
* which reaches CSAOUT through the fold-node capacitance. Pseudo-resistor and bias twin as XMF3,
* input VB4R, and 2 pF to VSS. RB4T (59.9 kohm) in the diode's drain keeps MB4 saturated (Vds = Vgs - 0.3 V).
XMD4 Q4 Q4 VB4R VB4R sg13_hv_pmos w=10u l=1u ng=1
XMS4 Q4 NB VSS VSS sg13_hv_nmos w=1u l=10u ng=1
XMF4 VB4 Q4 VB4R VB4R sg13_hv_pmos w=0.3u l=45u ng=1
XCF4 VB4 VSS cap_cmim w=36.5u l=36.5u
XRB4X SB4   SB4_a VSS rppd w=1u l=349u b=0
XRB4_1 SB4_a SB4_b VSS rppd w=1u l=155u b=0
XRB4_2 SB4_b SB4_c VSS rppd w=1u l=155u b=0
XRB4_3 SB4_c SB4_d VSS rppd w=1u l=155u b=0
XRB4_4 SB4_d VSS   VSS rppd w=1u l=155u b=0
* VB6: an M3 reference copy (gate on IB_CSA, own 4 unit Rs) sinks 5 uA out of a diode copy of an M5
* unit cell (body on its source, as M5's) under RB6 (59.9 kohm, 0.3 V): VB6 = V(IB_LOAD) - 0.3 V;
* M6 then holds M5's drain 0.33 V below VDD (M5 vdsat 0.21 V).
XRB6 VDD SB6 VSS rppd w=1u l=233u b=0
XMB6 VB6 VB6 SB6 SB6 sg13_hv_pmos w=10u l=2u ng=2
XMB6N VB6 IB_CSA SN6 VSS sg13_hv_nmos w=5u l=1u ng=1
XRN6_1 SN6   SN6_a VSS rppd w=1u l=155u b=0
XRN6_2 SN6_a SN6_b VSS rppd w=1u l=155u b=0
XRN6_3 SN6_b SN6_c VSS rppd w=1u l=155u b=0
XRN6_4 SN6_c VSS   VSS rppd w=1u l=155u b=0

*** Compensation: Cc = 0.44 pF at CSAOUT (with the devices and the shaper's input: the dominant pole).
* Loop crossover 53 MHz at Cd = 0 with 81 deg of margin (fold-node pole far above, gm4 ~0.58 mS);
* 10-90% rise 94 ns at Cd = 30 pF (limit 150 ns). A larger Cc slows the 30 pF rise (0.87 pF: 149 ns).
XCC CSAOUT VSS cap_cmim w=17u l=17u

*** Feedback: Cf = 0.25 pF (12.85u x 12.85u, top plate on CSAIN) and Rf (fixed: W=2u L=10u, body VDD,
* weak inversion, Isat ~2 nA from VGF; ~26 Mohm small-signal at 1 nA leakage, tau_f ~6.5 us).
XCFB CSAIN CSAFB cap_cmim w=12.85u l=12.85u
XMRF CSAFB VGF CSAIN VDD sg13_hv_pmos w=2u l=10u ng=1

*** Test injection: Cinj = 0.1 pF (8.11u x 8.11u, top plate on CSAIN) to the far plate FP.
* SWQ ties FP to VSS while TEST_EN = 0, SWT ties FP to TEST_IN while TEST_EN = 1. Minimum-size hv NMOS
* (Ron ~ few kohm against 0.1 pF: ~1 ns); their charge lands on FP, which ends at 0 V either way.
XCINJ CSAIN FP cap_cmim w=8.11u l=8.11u
XSWQ FP GQ VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XSWT FP GT TEST_IN VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
* Break-before-make driver: two inverters give ENB and END from TEST_EN; two NOR gates, each fed back
* by the other's output through two inverters, so a switch closes only after the other has opened
* (gap = NOR + 2 long-L inverter delays: 2.8 ns at tt; minimum-L delay inverters gave only 0.2 ns).
XI1P ENB TEST_EN VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XI1N ENB TEST_EN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XI2P END ENB VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XI2N END ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
* GQ = NOR(END, GTD)
XNQP1 NQ END VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XNQP2 GQ GTD NQ VDD sg13_hv_pmos w=2u l=0.4u ng=1
XNQN1 GQ END VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XNQN2 GQ GTD VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
* GT = NOR(ENB, GQD)
XNTP1 NT ENB VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XNTP2 GT GQD NT VDD sg13_hv_pmos w=2u l=0.4u ng=1
XNTN1 GT ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XNTN2 GT GQD VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
* feedback delays: GQD = buffer(GQ), GTD = buffer(GT)
XDQ1P GQB GQ VDD VDD sg13_hv_pmos w=1u l=3u ng=1
XDQ1N GQB GQ VSS VSS sg13_hv_nmos w=0.5u l=3u ng=1
XDQ2P GQD GQB VDD VDD sg13_hv_pmos w=1u l=3u ng=1
XDQ2N GQD GQB VSS VSS sg13_hv_nmos w=0.5u l=3u ng=1
XDT1P GTB GT VDD VDD sg13_hv_pmos w=1u l=3u ng=1
XDT1N GTB GT VSS VSS sg13_hv_nmos w=0.5u l=3u ng=1
XDT2P GTD GTB VDD VDD sg13_hv_pmos w=1u l=3u ng=1
XDT2N GTD GTB VSS VSS sg13_hv_nmos w=0.5u l=3u ng=1

*** Estimated wire loads (removed once drawn).
XCW1 CSAIN VSS cparasitic c=50f
XCW2 FOLD VSS cparasitic c=40f
XCW3 CSAOUT VSS cparasitic c=30f

.ends csa
