* ==================================================================================================
* ota.spice: two-stage Miller OTA for the shaper
* ==================================================================================================
* Ports: INP INN OUT IB VDD VSS
*   IB: the bias block sources 5 uA into MB (NMOS diode); the port sits at one Vgs (0.79 V at tt,
*   0.86 V ss_cold, 0.72 V ff_hot).
*   OUT rises with V(INP) - V(INN).
* First stage: NMOS pair M1/M2 (10 uA each) on NMOS tail MT (20 uA), PMOS mirror M3/M4 with a
* resistor level shift R1/R2. Second stage: PMOS common source M6 with NMOS sink M7 (20 uA).
* Cc with an rppd nulling resistor Rz.
* Supply current 47 uA with the 5 uA reference (budget 50).
* Design point (the first cut's stand-alone runs, schematic, tt): DC gain ~77 dB into 100 kohm; A0*f-3dB
* ~25 MHz; input noise ~14 nV/rtHz white; offset sigma ~0.56 mV over 40 mismatch seeds, systematic
* 0.03 mV. The phase margin of each ota in its integrator is the shaper_loops bench's.
.subckt ota INP INN OUT IB VDD VSS
* bias reference: NMOS diode, 5 uA at 1 uA/um and L=2: Vgs 0.79 V, gm/ID 8.6, Vdsat 0.20 V
* (tools/gmid/tables/nmos_L2.txt). Low gm/ID in all NMOS mirrors: little noise and mismatch.
XMB IB IB VSS VSS sg13_hv_nmos w=5u l=2u ng=1
* tail: 4x the reference in the same 5 um finger (nmos_L2.txt, gm/ID 8.5, Vdsat 0.20 V). Its
* drain (the pair's sources) sits ~1.0 V below the common mode: Vds - Vdsat >= 0.9 V even at
* ss_cold (common mode 2.1 V). L=2 for common-mode rejection.
XMT tail IB VSS VSS sg13_hv_nmos w=20u l=2u ng=4
* input pair: 10 uA each in W/L = 160/5 (0.065 uA/um): gm/ID 16.6, gm 173 uS, moderate
* inversion (tools/gmid/tables/nmos_L5.txt; Vth 0.96 V with the body at VSS, Vsb ~1.65 V).
* WL = 800 um^2 each for matching: sigma(dVt) = sqrt(2)*7 mV*um/28 um = 0.35 mV for the pair.
* Thermal noise 2*4kT*(2/3)/gm -> ~11 nV/rtHz for the pair (13.7 measured for the ota); flicker svf_wl ~4.4e-10 V^2um^2/Hz
* -> 0.74 uV/rtHz at 1 Hz per device. The cost is Cgg = 1.8 pF on SUM1/SUM2: it lowers the
* integrator's high-frequency feedback factor (which also helps the phase margin).
* Headroom: Vds - Vdsat = 0.49 V (ss_cold, CM 2.1 V), 0.34 V (ff_hot, CM 3.1 V, VDD 3.6 V).
XM1 n1b INP tail VSS sg13_hv_nmos w=160u l=5u ng=8
XM2 n2b INN tail VSS sg13_hv_nmos w=160u l=5u ng=8
* PMOS mirror: 10 uA in W/L = 8.4/3 (1.2 uA/um): Vsg 1.17 V, gm/ID 3.8, Vdsat 0.35 V (between
* tools/gmid/tables/pmos_L2.txt and pmos_L5.txt). Strong inversion at long L so that its
* mismatch counts little at the input: sqrt(2)*4.5 mV*um/5 um = 1.27 mV times gm3/gm1 = 0.23
* -> 0.29 mV; its small Cgg (83 fF) keeps the mirror pole (node n2b) well above the crossover.
* R1/R2 (42 kohm, 0.43 V drop) shift the mirror's drains up to VDD - 0.74 V, the gate level of M6
* (which runs at high gm/ID for headroom), and keep both pair drains and both mirror drains
* symmetric: systematic offset 0.03 mV. Each resistor carries a branch current fixed by the pair,
* so its noise and mismatch reach the output only through gds. Cb1/Cb2 (1 pF) bypass them so that
* the pair's drain capacitance does not make a pole with 42 kohm near the loop crossover.
* Mirror Vsd - Vdsat = 0.39 V (tt), 0.44 V (ss_cold), 0.33 V (ff_hot).
XM3 n1a n2b VDD VDD sg13_hv_pmos w=8.4u l=3u ng=1
XM4 n2a n2b VDD VDD sg13_hv_pmos w=8.4u l=3u ng=1
XR1 n1a n1b VSS rppd w=1u l=163.2u b=0
XR2 n2a n2b VSS rppd w=1u l=163.2u b=0
XCb1 n1a n1b cap_cmim w=25.77u l=25.77u
XCb2 n2a n2b cap_cmim w=25.77u l=25.77u
* output PMOS: 21 uA in W/L = 100/1 (0.21 uA/um): Vsg 0.73 V, gm/ID 12.9, Vdsat 0.136 V
* (tools/gmid/tables/pmos_L1.txt); gm6 = 277 uS puts the output pole (~1 pF) near 40 MHz.
* Weak-moderate inversion for headroom (D7): at ff_hot SH1 peaks at 3.33 V for 50 fC (VDD 3.6 V)
* and Vsd - Vdsat ~0.12 V there (stand-alone, first cut); ota #2 at SH2's rest: ~0.57 V (tt).
XM6 OUT n1a VDD VDD sg13_hv_pmos w=100u l=1u ng=4
* sink: 4x the reference (nmos_L2.txt, gm/ID 8.4, Vdsat 0.20 V); SH2 falls to ~1.2 V only.
XM7 OUT IB VSS VSS sg13_hv_nmos w=20u l=2u ng=4
* Miller compensation: GBW = gm1/(2 pi Cc) ~ 173 uS/(2 pi 1.0 pF) ~ 27 MHz; loop crossover in
* the integrators ~7 MHz (feedback factor ~0.3 with the pair's Cgg on SUM).
* Rz = 10 kohm (~2.8/gm6): left-half-plane zero near 20 MHz, +12 deg of phase margin against 4 kohm.
XCc cc OUT cap_cmim w=25.77u l=25.77u
XRz n1a cc VSS rppd w=1u l=38.7u b=0
* wire load on the high-impedance first-stage output
XCw1 n1a VSS cparasitic c=10f
.ends ota
