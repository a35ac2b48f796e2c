* ==================================================================================================
* bandgap.spice: the threshold DAC's reference, two copies of a bandgap current VBG/R
* ==================================================================================================
* A current-mode bandgap: Q1 (one pnpMPA) and Q2 (eight, behind R0) carry a PTAT current, an R1
* beside each a Vbe/R1 current, and the ota sets the PMOS mirror so that VB sits its own built-in
* n*VT*ln2 above VA. A branch then carries (Vbe + (R1/R0)*dV)/R1 = VBG/R1 with dV = VT*ln8 plus
* that PTAT offset, so I*R_ladder is VBG times a ratio of rppd (w=1u, the ladder's kind) over
* process, res corner and temperature. Each output is 3/2 of a branch, 1.25 uA; an output on VDD
* has no Vsd and carries nothing. Start-up: MS lifts OUT until the copy MPC lifts NRUN; then
* NX = 0 and no start-up device carries more than leakage.

* G and OUT are the loop's one joint, M5's gate and the ota's output: a deck ties them together
* (gadrix_hit does), and the loop bench opens them for Tian's probe.

.subckt bandgap IREF_A IREF_B G OUT VDD VSS
* rppd at w = 1u: 258.4 ohm per um of length, plus ~70 ohm of heads
* lr: one R1 unit (12 in series on A, 11 on B), l0: R0. 24 units and R0 are 13.5 mm of rppd
.param lr=542.2
.param l0=1023

*** bipolar core
* Q1 one pnpMPA, Q2 eight, base and collector (substrate) on VSS: VT ln 8 = 53.7 mV at 27 C.
* 0.35 to 0.41 uA an emitter, Vbe 0.66 to 0.71 V at 27 C
XQ1    VSS  VSS  VA   pnpMPA
XQ2A   VSS  VSS  QB   pnpMPA
XQ2B   VSS  VSS  QB   pnpMPA
XQ2C   VSS  VSS  QB   pnpMPA
XQ2D   VSS  VSS  QB   pnpMPA
XQ2E   VSS  VSS  QB   pnpMPA
XQ2F   VSS  VSS  QB   pnpMPA
XQ2G   VSS  VSS  QB   pnpMPA
XQ2H   VSS  VSS  QB   pnpMPA
* R0 264 kohm: 92 mV across it (dVbe and the ota's 33 mV), 0.35 uA
XR0    VB   QB   VSS  rppd w=1u l={l0*1u} b=0
* R1: 1.68 Mohm on A, 1.54 Mohm on B, 0.42 and 0.48 uA. R1/R0 (about 6.1) flattens VBG over
* 0 to 70 C. B's one unit less holds VB below VA wherever the bipolars are off, so that the ota
* can only raise a current that is short of the working point
XR1A1  VA   A1   VSS  rppd w=1u l={lr*1u} b=0
XR1A2  A1   A2   VSS  rppd w=1u l={lr*1u} b=0
XR1A3  A2   A3   VSS  rppd w=1u l={lr*1u} b=0
XR1A4  A3   A4   VSS  rppd w=1u l={lr*1u} b=0
XR1A5  A4   A5   VSS  rppd w=1u l={lr*1u} b=0
XR1A6  A5   A6   VSS  rppd w=1u l={lr*1u} b=0
XR1A7  A6   A7   VSS  rppd w=1u l={lr*1u} b=0
XR1A8  A7   A8   VSS  rppd w=1u l={lr*1u} b=0
XR1A9  A8   A9   VSS  rppd w=1u l={lr*1u} b=0
XR1A10 A9   A10  VSS  rppd w=1u l={lr*1u} b=0
XR1A11 A10  A11  VSS  rppd w=1u l={lr*1u} b=0
XR1A12 A11  VSS  VSS  rppd w=1u l={lr*1u} b=0
XR1B1  VB   B1   VSS  rppd w=1u l={lr*1u} b=0
XR1B2  B1   B2   VSS  rppd w=1u l={lr*1u} b=0
XR1B3  B2   B3   VSS  rppd w=1u l={lr*1u} b=0
XR1B4  B3   B4   VSS  rppd w=1u l={lr*1u} b=0
XR1B5  B4   B5   VSS  rppd w=1u l={lr*1u} b=0
XR1B6  B5   B6   VSS  rppd w=1u l={lr*1u} b=0
XR1B7  B6   B7   VSS  rppd w=1u l={lr*1u} b=0
XR1B8  B7   B8   VSS  rppd w=1u l={lr*1u} b=0
XR1B9  B8   B9   VSS  rppd w=1u l={lr*1u} b=0
XR1B10 B9   B10  VSS  rppd w=1u l={lr*1u} b=0
XR1B11 B10  VSS  VSS  rppd w=1u l={lr*1u} b=0

*** PMOS mirror
* unit W=2u L=10u, 0.417 uA: Vsg ~1.05 V, gm/ID ~5, Vdsat ~0.27 V, Va ~400 V (pmos_L10 table at
* vgs 1.0, id_w 0.16 uA/um, gm_gds 2280). sigma(Vt) = 4.5 mV*um/sqrt(20 um^2) = 1.0 mV, 0.5 % a unit
* branch A, two units
XMA1   VA   PG   VDD  VDD sg13_hv_pmos w=2u l=10u ng=1
XMA2   VA   PG   VDD  VDD sg13_hv_pmos w=2u l=10u ng=1
* branch B, two units
XMB1   VB   PG   VDD  VDD sg13_hv_pmos w=2u l=10u ng=1
XMB2   VB   PG   VDD  VDD sg13_hv_pmos w=2u l=10u ng=1
* outputs, three units each: 1.25 uA, held within 0.2 % from 0.6 V to VDD - 1.0 V
XMOA1  IREF_A PG VDD  VDD sg13_hv_pmos w=2u l=10u ng=1
XMOA2  IREF_A PG VDD  VDD sg13_hv_pmos w=2u l=10u ng=1
XMOA3  IREF_A PG VDD  VDD sg13_hv_pmos w=2u l=10u ng=1
XMOB1  IREF_B PG VDD  VDD sg13_hv_pmos w=2u l=10u ng=1
XMOB2  IREF_B PG VDD  VDD sg13_hv_pmos w=2u l=10u ng=1
XMOB3  IREF_B PG VDD  VDD sg13_hv_pmos w=2u l=10u ng=1

*** PG driver
* MP0: one unit (0.42 uA) as PG's diode, M5 sinks it under the ota's control. Its gm (2.3 uS)
* against PG's gate load puts PG's pole near 250 kHz, well above the loop's crossing
XMP0   PG   PG   VDD  VDD sg13_hv_pmos w=2u l=10u ng=1
* M5 at the ota load's density (8x its W at 8x its current): its Vgs is the load's, so OUT rests
* where the load diode does and the ota adds no offset of its own beyond the pair's ratio
XM5    PG   G    VSS  VSS sg13_hv_nmos w=8u l=50u ng=1

*** ota
* tail a quarter unit, 0.1 uA
XMT    NT   PG   VDD  VDD sg13_hv_pmos w=1u l=20u ng=1
* input pair, W=10u L=10u units at 50 nA: weak inversion, gm/ID ~20; sigma(Vt) 0.45 mV a unit.
* VB's side has two units: the pair balances with VB n*VT*ln2 (33 mV at 27 C, PTAT) above VA. The
* core counts it with dVbe, and below the working point, where VB - VA <= 0, the ota always
* raises the current: no resting point at nanoamps for a mismatch offset (sigma ~0.6 mV) to hold
XMIA   NA   VA   NT   VDD sg13_hv_pmos w=10u l=10u ng=1
XMIB1  OUT  VB   NT   VDD sg13_hv_pmos w=10u l=10u ng=1
XMIB2  OUT  VB   NT   VDD sg13_hv_pmos w=10u l=10u ng=1
* load W=1u L=50u at 50 nA: gm/ID ~7, so its sigma(Vt) of 1 mV reads 0.35 mV at the input
XMLA   NA   NA   VSS  VSS sg13_hv_nmos w=1u l=50u ng=1
XMLB   OUT  NA   VSS  VSS sg13_hv_nmos w=1u l=50u ng=1
* dominant pole at OUT, 5.4 pF: loop crossing 28 to 56 kHz, phase margin 63 to 72 degrees
XCC    OUT  VSS  cap_cmim w=60u l=60u

*** start-up
* copy, two units (0.83 uA while the core is up, nothing once NRUN sits at VDD)
XMPC   NRUN PG   VDD  VDD sg13_hv_pmos w=4u l=10u ng=1
* hold-down, weak: MPC overcomes it once the core nears its current
XMND   NRUN NX   VSS  VSS sg13_hv_nmos w=0.5u l=160u ng=1
* leak, gate on VSS: NRUN drains if the core ever stops
XMNK   NRUN VSS  VSS  VSS sg13_hv_nmos w=1u l=0.5u ng=1
* holds NRUN low through a fast VDD ramp against MPC's drain junction
XCRUN  NRUN VSS  cap_cmim w=12u l=12u
* inverter
XMIP   NX   NRUN VDD  VDD sg13_hv_pmos w=0.5u l=2u ng=1
XMIN   NX   NRUN VSS  VSS sg13_hv_nmos w=0.5u l=2u ng=1
* injection: lifts OUT, the slow node, so that M5 opens the mirror and the ota takes OUT back
* down from above, where VB - VA beyond the ota's 33 mV steers it the right way
XMS    OUT  NRUN VDD  VDD sg13_hv_pmos w=0.5u l=50u ng=1

*** estimated wire loads
XCW1   PG   VSS  cparasitic c=30f
XCW2   VA   VSS  cparasitic c=20f
XCW3   VB   VSS  cparasitic c=20f
XCW4   OUT  VSS  cparasitic c=10f
XCW6   G    VSS  cparasitic c=5f
XCW5   NT   VSS  cparasitic c=10f
.ends bandgap
