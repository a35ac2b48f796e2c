* ==================================================================================================
* thdac.spice: discriminator threshold DAC, 7-bit code, 5-bit trim
* ==================================================================================================
* VTH = VREST - R*((code + 1)*I_LSB + (trim - 16)*I_T). VREST (node S) copies OUT's rest with its
* own V_T divider and a 1/20 copy of the buffer's follower. Each bit's source draws from VTH (input
* high) or straight from S (input low), so the sources' total at S does not move with the code.
* I_LSB = IB/64 and R = 256 kohm: IB is the threshold reference's V/R on rppd (ip/bandgap.spice), so
* LSB = IB*R/64 = 5.0 mV is a ratio of rppd resistors times a bandgap voltage whatever IBIAS is;
* trim step 0.36 LSB = 1.8 mV. IBF, from IBIAS like the buffer's follower, sets the VREST follower's
* current, and a PMOS copy of the sources' total from IB feeds S, so that the follower carries IBF's
* share alone and its Vgs tracks XMF's over the IBIAS window.

.subckt thdac D0 D1 D2 D3 D4 D5 D6 T0 T1 T2 T3 T4 VTH IB IBF VDD VSS
* rppd at w = 1u: 258.4 ohm per um of length, plus ~70 ohm of heads
.param rsq_um=258.4
.param lunit={500k/rsq_um}
* unit lengths
.param lu=120
.param lt={120*25/9}

*** reference diode
* 64 LSB units, W=0.5u L=120u, 19.5 nA each: Vgs ~0.94 V, gm/ID ~5.5, Vdsat ~0.3 V (nmos_L10
* table at vgs 0.90, id_w 0.48 uA/um, times 10u/120u). 60 um^2 a unit: sigma(Vt) 0.9 mV, 0.5 %
* a unit, 0.06 LSB at the mid-code step
XMR    IB   IB   VSS  VSS sg13_hv_nmos w=32u  l={lu*1u} ng=64

*** V_T divider
* 2 units top, 8 bottom, the replica's rppd units
XRT1   VDD  TU   VSS  rppd w=1u l={lunit*1u} b=0
XRT2   TU   VTD  VSS  rppd w=1u l={lunit*1u} b=0
XRBT1  VTD  B1   VSS  rppd w=1u l={lunit*1u} b=0
XRBT2  B1   B2   VSS  rppd w=1u l={lunit*1u} b=0
XRBT3  B2   B3   VSS  rppd w=1u l={lunit*1u} b=0
XRBT4  B3   B4   VSS  rppd w=1u l={lunit*1u} b=0
XRBT5  B4   B5   VSS  rppd w=1u l={lunit*1u} b=0
XRBT6  B5   B6   VSS  rppd w=1u l={lunit*1u} b=0
XRBT7  B6   B7   VSS  rppd w=1u l={lunit*1u} b=0
XRBT8  B7   VSS  VSS  rppd w=1u l={lunit*1u} b=0

*** VREST follower
* 10 Mohm into 5 pF to VDD, pole ~3 kHz
XRF    VTF  VTD  VSS  rhigh w=0.5u l=3382u b=0
XCF    VTF  VDD  cap_cmim w=57.74u l=57.74u
* half a 20u x 1u finger of XMF at 1/20 of its current, 1.575 uA, XMF's density and gm/ID ~20
* (nmos_L1 table near vgs 0.62, id_w 0.16 uA/um). Drain and body as XMF's
XMFR   VDD  VTF  S    VSS sg13_hv_nmos w=10u  l=1u ng=1
* follower's sink, IBF times 2: IBF is 0.7875 uA from the bias block at IBIAS = 10 uA. Units W=2u
* L=20u at ~0.4 uA/um: Vgs ~1.0 V, gm/ID ~5, sigma(Vt) ~1.1 mV, 0.5 % of the current, 0.25 mV at S
XMFD   IBF  IBF  VSS  VSS sg13_hv_nmos w=2u   l=20u ng=1
XMSK   S    IBF  VSS  VSS sg13_hv_nmos w=4u   l=20u ng=2

*** sources' return
* The code, trim and +1 sources take 128 + 15*0.36 = 133.4 LSB units (2.6 uA) from S or VTH at
* every code and trim. 8 units feed a PMOS diode of 3 fingers, whose 50-finger copy returns 133.33
* units to S; the 0.07 left (1.4 nA) is the follower's. PMOS finger W=2u L=30u at 52 nA: Vsg ~0.9 V,
* gm/ID ~7 (pmos_L10 table at vgs 0.90, id_w 0.086 uA/um, times 10u/30u); Vsd ~1.3 V at S
XMRN   PR   IB   VSS  VSS sg13_hv_nmos w=4u   l={lu*1u} ng=8
XMRP   PR   PR   VDD  VDD sg13_hv_pmos w=6u   l=30u ng=3
XMRO   S    PR   VDD  VDD sg13_hv_pmos w=100u l=30u ng=50

*** ladder resistor
* 256 kohm, w=1u, 990 um
XR     S    VTH  VSS  rppd w=1u l={(256k-70)/rsq_um*1u} b=0
* 2 pF to S: RC 0.5 us, kickback 1 mV per 2 fC
XCV    VTH  S    cap_cmim w=36.5u l=36.5u

*** offset current
* 4 trim units (28 nA) into the PMOS diode
XMUN   PU   IB   VSS  VSS sg13_hv_nmos w=2u   l={lt*1u} ng=4
* PMOS unit W=1u L=30u at 28 nA: Vsg ~0.89 V, gm/ID ~7 (pmos_L10 table at vgs 0.90, id_w 0.086
* uA/um, times 10u/30u), Vsd >= 1.6 V at ss_cold
XMUP   PU   PU   VDD  VDD sg13_hv_pmos w=1u   l=30u ng=1
* 4x copy, 16*I_T into VTH
XMUO   VTH  PU   VDD  VDD sg13_hv_pmos w=4u   l=30u ng=4
* the code's +1, always on
XMC1   VTH  IB   VSS  VSS sg13_hv_nmos w=0.5u l={lu*1u} ng=1

*** bit inverters
* static CMOS, no rest current
XID0P  DB0  D0   VDD  VDD sg13_hv_pmos w=1u   l=0.5u
XID0N  DB0  D0   VSS  VSS sg13_hv_nmos w=0.5u l=0.5u
XID1P  DB1  D1   VDD  VDD sg13_hv_pmos w=1u   l=0.5u
XID1N  DB1  D1   VSS  VSS sg13_hv_nmos w=0.5u l=0.5u
XID2P  DB2  D2   VDD  VDD sg13_hv_pmos w=1u   l=0.5u
XID2N  DB2  D2   VSS  VSS sg13_hv_nmos w=0.5u l=0.5u
XID3P  DB3  D3   VDD  VDD sg13_hv_pmos w=1u   l=0.5u
XID3N  DB3  D3   VSS  VSS sg13_hv_nmos w=0.5u l=0.5u
XID4P  DB4  D4   VDD  VDD sg13_hv_pmos w=1u   l=0.5u
XID4N  DB4  D4   VSS  VSS sg13_hv_nmos w=0.5u l=0.5u
XID5P  DB5  D5   VDD  VDD sg13_hv_pmos w=1u   l=0.5u
XID5N  DB5  D5   VSS  VSS sg13_hv_nmos w=0.5u l=0.5u
XID6P  DB6  D6   VDD  VDD sg13_hv_pmos w=1u   l=0.5u
XID6N  DB6  D6   VSS  VSS sg13_hv_nmos w=0.5u l=0.5u
XIT0P  TB0  T0   VDD  VDD sg13_hv_pmos w=1u   l=0.5u
XIT0N  TB0  T0   VSS  VSS sg13_hv_nmos w=0.5u l=0.5u
XIT1P  TB1  T1   VDD  VDD sg13_hv_pmos w=1u   l=0.5u
XIT1N  TB1  T1   VSS  VSS sg13_hv_nmos w=0.5u l=0.5u
XIT2P  TB2  T2   VDD  VDD sg13_hv_pmos w=1u   l=0.5u
XIT2N  TB2  T2   VSS  VSS sg13_hv_nmos w=0.5u l=0.5u
XIT3P  TB3  T3   VDD  VDD sg13_hv_pmos w=1u   l=0.5u
XIT3N  TB3  T3   VSS  VSS sg13_hv_nmos w=0.5u l=0.5u
XIT4P  TB4  T4   VDD  VDD sg13_hv_pmos w=1u   l=0.5u
XIT4N  TB4  T4   VSS  VSS sg13_hv_nmos w=0.5u l=0.5u

*** code sources
* bit k, 2^k LSB units
* drains at 0.75 to 1.9 V, Vdsat ~0.3 V, Va ~1500 V (nmos_L10 gm_gds 750 at vgs 0.90, times 12)
XMD0   ND0  IB   VSS  VSS sg13_hv_nmos w=0.5u l={lu*1u} ng=1
XMD1   ND1  IB   VSS  VSS sg13_hv_nmos w=1u   l={lu*1u} ng=2
XMD2   ND2  IB   VSS  VSS sg13_hv_nmos w=2u   l={lu*1u} ng=4
XMD3   ND3  IB   VSS  VSS sg13_hv_nmos w=4u   l={lu*1u} ng=8
XMD4   ND4  IB   VSS  VSS sg13_hv_nmos w=8u   l={lu*1u} ng=16
XMD5   ND5  IB   VSS  VSS sg13_hv_nmos w=16u  l={lu*1u} ng=32
XMD6   ND6  IB   VSS  VSS sg13_hv_nmos w=32u  l={lu*1u} ng=64
* switches, triode at Vgs >= 1.1 V
XSD0A  VTH  D0   ND0  VSS sg13_hv_nmos w=1u   l=0.5u
XSD0B  S    DB0  ND0  VSS sg13_hv_nmos w=1u   l=0.5u
XSD1A  VTH  D1   ND1  VSS sg13_hv_nmos w=1u   l=0.5u
XSD1B  S    DB1  ND1  VSS sg13_hv_nmos w=1u   l=0.5u
XSD2A  VTH  D2   ND2  VSS sg13_hv_nmos w=1u   l=0.5u
XSD2B  S    DB2  ND2  VSS sg13_hv_nmos w=1u   l=0.5u
XSD3A  VTH  D3   ND3  VSS sg13_hv_nmos w=1u   l=0.5u
XSD3B  S    DB3  ND3  VSS sg13_hv_nmos w=1u   l=0.5u
XSD4A  VTH  D4   ND4  VSS sg13_hv_nmos w=1u   l=0.5u
XSD4B  S    DB4  ND4  VSS sg13_hv_nmos w=1u   l=0.5u
XSD5A  VTH  D5   ND5  VSS sg13_hv_nmos w=1u   l=0.5u
XSD5B  S    DB5  ND5  VSS sg13_hv_nmos w=1u   l=0.5u
XSD6A  VTH  D6   ND6  VSS sg13_hv_nmos w=1u   l=0.5u
XSD6B  S    DB6  ND6  VSS sg13_hv_nmos w=1u   l=0.5u

*** trim sources
* bit k, 2^k trim units
* W=0.5u L=333u, 0.36 of an LSB unit
XMT0   NT0  IB   VSS  VSS sg13_hv_nmos w=0.5u l={lt*1u} ng=1
XMT1   NT1  IB   VSS  VSS sg13_hv_nmos w=1u   l={lt*1u} ng=2
XMT2   NT2  IB   VSS  VSS sg13_hv_nmos w=2u   l={lt*1u} ng=4
XMT3   NT3  IB   VSS  VSS sg13_hv_nmos w=4u   l={lt*1u} ng=8
XMT4   NT4  IB   VSS  VSS sg13_hv_nmos w=8u   l={lt*1u} ng=16
* switches
XST0A  VTH  T0   NT0  VSS sg13_hv_nmos w=1u   l=0.5u
XST0B  S    TB0  NT0  VSS sg13_hv_nmos w=1u   l=0.5u
XST1A  VTH  T1   NT1  VSS sg13_hv_nmos w=1u   l=0.5u
XST1B  S    TB1  NT1  VSS sg13_hv_nmos w=1u   l=0.5u
XST2A  VTH  T2   NT2  VSS sg13_hv_nmos w=1u   l=0.5u
XST2B  S    TB2  NT2  VSS sg13_hv_nmos w=1u   l=0.5u
XST3A  VTH  T3   NT3  VSS sg13_hv_nmos w=1u   l=0.5u
XST3B  S    TB3  NT3  VSS sg13_hv_nmos w=1u   l=0.5u
XST4A  VTH  T4   NT4  VSS sg13_hv_nmos w=1u   l=0.5u
XST4B  S    TB4  NT4  VSS sg13_hv_nmos w=1u   l=0.5u

*** estimated wire loads
XCW1   VTH  VSS  cparasitic c=50f
XCW2   S    VSS  cparasitic c=50f
XCW3   VTF  VSS  cparasitic c=10f
XCW4   VTD  VSS  cparasitic c=10f
XCW5   IB   VSS  cparasitic c=50f
XCW6   PU   VSS  cparasitic c=10f
XCW7   PR   VSS  cparasitic c=20f
XCW8   IBF  VSS  cparasitic c=20f
.ends thdac
