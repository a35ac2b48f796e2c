* ==================================================================================================
* csa_core.spice: the drawn core of the charge-sensitive amplifier
* ==================================================================================================
* At tt CSAIN rests at VDD - Vsg(M1) ~2.67 V, FOLD at ~1.25 V and IB_CSA at ~1.73 V (Rs drop plus
* one Vgs). The gm/ID points are those of the gm/ID tables (|Vds| = 1 V, Vsb = 0, tt, 27 C), and
* rppd is taken as 260 ohm/sq.

.subckt csa_core CSAIN CSAFB FOLD NG3 IB_CSA VGF GQ GT TEST_IN QREF VDD VSS

*** input device M1
* 200 uA in 48 fingers of 25u x 0.5u at gm/ID ~17 (moderate inversion). gm1 ~3.4 mS sets the
* series white noise and W*L = 600 um^2 the flicker noise
XM1A FOLD CSAIN VDD VDD sg13_hv_pmos w=300u l=0.5u ng=12
XM1B FOLD CSAIN VDD VDD sg13_hv_pmos w=300u l=0.5u ng=12
XM1C FOLD CSAIN VDD VDD sg13_hv_pmos w=300u l=0.5u ng=12
XM1D FOLD CSAIN VDD VDD sg13_hv_pmos w=300u l=0.5u ng=12

*** degenerated fold sink M3
* 12 units of 20 uA, W=20u L=1u at gm/ID ~11, each on its own Rs = 39.9 kohm (155 squares, 0.8 V).
* (gm+gmb)*Rs ~10 lowers a unit's device noise ~120x, which leaves 4kT/Rs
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

*** M3 reference
* one finger of a unit at the same density (5 uA) on four unit Rs in series, for a ratio of 48 set
* mostly by the resistors
XMR3 IB_CSA IB_CSA SR3 VSS sg13_hv_nmos w=5u l=1u ng=1
XRR3_1 SR3   SR3_a VSS rppd w=1u l=155u b=0
XRR3_2 SR3_a SR3_b VSS rppd w=1u l=155u b=0
XRR3_3 SR3_b SR3_c VSS rppd w=1u l=155u b=0
XRR3_4 SR3_c VSS   VSS rppd w=1u l=155u b=0

*** feedback
* Cf = 0.5 pF, top plate on CSAIN: doubled from 0.25 pF so that tau_f (about 13 us) halves Rp's share
* of the CR's charge, which stops growing once Rf saturates (linearity over the full record)
XCFB CSAIN CSAFB cap_cmim w=18.2u l=18.2u
* Rf in weak inversion, Isat ~1 nA from VGF. The leakage servo keeps it near zero current, where it
* is Ut/Isat ~26 Mohm small-signal, tau_f ~13 us
XMRF CSAFB VGF CSAIN VDD sg13_hv_pmos w=2u l=10u ng=1

*** test injection
* Cinj = 0.1 pF, top plate on CSAIN, so 40 fC is a 0.4 V step on FP
XCINJ CSAIN FP cap_cmim w=8.11u l=8.11u
* Minimum hv NMOS switches. A few kohm against 0.1 pF settles in ~1 ns, and FP ends at 0 V in
* either state, so their charge cancels. SWQ returns FP to QREF, which rests at VSS like an idle
* tester but follows VDD in band, so that a supply step puts no charge through Cinj
XSWQ FP GQ QREF VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XSWT FP GT TEST_IN VSS sg13_hv_nmos w=0.6u l=0.45u ng=1

.ends csa_core
