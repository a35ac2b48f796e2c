* ==================================================================================================
* ota.spice: two-stage Miller OTA for the shaper
* ==================================================================================================
.subckt ota INP INN OUT IB VDD VSS
* bias reference: NMOS diode, 5 uA at 1 uA/um and L=2, Vgs 0.79 V, gm/ID 8.6, Vdsat 0.20 V
* (nmos_L2 table). Every NMOS mirror runs at low gm/ID for little noise and mismatch
XMB IB IB VSS VSS sg13_hv_nmos w=5u l=2u ng=1
* tail: 4x the reference in the same 5 um finger (nmos_L2 table, gm/ID 8.5, Vdsat 0.20 V), L=2 for
* common-mode rejection. Its drain sits ~1.0 V below the common mode, so Vds - Vdsat >= 0.9 V even
* at ss_cold (common mode 2.1 V)
XMT tail IB VSS VSS sg13_hv_nmos w=20u l=2u ng=4
* input pair: 10 uA each in W/L = 40/5 (0.25 uA/um), gm/ID 10, gm 107 uS, moderate inversion
* (nmos_L5 table, Vth 0.96 V with the body at VSS and Vsb ~1.65 V). WL = 200 um^2 each,
* sigma(dVt) = sqrt(2)*7 mV*um/14 um = 0.7 mV for the pair. The pair is kept this small because
* its gate-bulk capacitance returns to VSS: SUM1 and SUM2 follow VDD in band, and the 0.34 pF of a
* 160/5 device took 3.4 fC through Csh1 at a 10 mV supply step (0.64 fC at the input); 40/5 has
* 0.067 pF. Its Cgg of 0.53 pF still sets the integrator's high-frequency feedback factor.
* Vds - Vdsat is 0.49 V at ss_cold (CM 2.1 V) and 0.34 V at ff_hot (CM 3.1 V, VDD 3.6 V)
XM1 n1b INP tail VSS sg13_hv_nmos w=40u l=5u ng=2
XM2 n2b INN tail VSS sg13_hv_nmos w=40u l=5u ng=2
* PMOS mirror: 10 uA in W/L = 8.4/3 (1.2 uA/um), Vsg 1.17 V, gm/ID 3.8, Vdsat 0.35 V (between the
* pmos_L2 and pmos_L5 tables). Strong inversion at long L keeps its mismatch small at the input,
* sqrt(2)*4.5 mV*um/5 um = 1.27 mV times gm3/gm1 = 0.37 gives 0.47 mV. Its small Cgg (83 fF) keeps
* the mirror pole (node n2b) well above the crossover.
* R1/R2 (42 kohm, 0.43 V drop) lift the mirror drains to VDD - 0.74 V, the gate level of M6 (which
* runs at high gm/ID for headroom), and keep the pair and mirror drains symmetric for a systematic
* offset of 0.03 mV. Each carries a branch current fixed by the pair, so its noise and mismatch
* reach the output only through gds. Cb1/Cb2 (1 pF) bypass them to avoid a pole of the pair's drain
* capacitance with 42 kohm near the loop crossover.
* Mirror Vsd - Vdsat is 0.39 V (tt), 0.44 V (ss_cold) and 0.33 V (ff_hot)
XM3 n1a n2b VDD VDD sg13_hv_pmos w=8.4u l=3u ng=1
XM4 n2a n2b VDD VDD sg13_hv_pmos w=8.4u l=3u ng=1
XR1 n1a n1b VSS rppd w=1u l=163.2u b=0
XR2 n2a n2b VSS rppd w=1u l=163.2u b=0
XCb1 n1a n1b cap_cmim w=25.77u l=25.77u
XCb2 n2a n2b cap_cmim w=25.77u l=25.77u
* output PMOS: 21 uA in W/L = 100/1 (0.21 uA/um), Vsg 0.73 V, gm/ID 12.9, Vdsat 0.136 V (pmos_L1
* table). gm6 = 277 uS puts the output pole (~1 pF) near 40 MHz. Weak-moderate inversion is used
* for headroom (design review D7). At ff_hot SH1 peaks at 3.33 V for 50 fC (VDD 3.6 V) with
* Vsd - Vdsat ~0.12 V (stand-alone, first cut). Ota #2 has ~0.57 V of it at SH2's rest (tt)
XM6 OUT n1a VDD VDD sg13_hv_pmos w=100u l=1u ng=4
* sink: 4x the reference (nmos_L2 table, gm/ID 8.4, Vdsat 0.20 V). SH2 falls only to ~1.2 V
XM7 OUT IB VSS VSS sg13_hv_nmos w=20u l=2u ng=4
* Miller compensation: GBW = gm1/(2 pi Cc) ~ 107 uS/(2 pi 0.75 pF) ~ 23 MHz, loop crossover in the
* integrators ~10 MHz.
* Rz = 10 kohm (~2.8/gm6) puts a left-half-plane zero near 20 MHz, +12 deg of phase margin against
* 4 kohm
XCc cc OUT cap_cmim w=22.3u l=22.3u
XRz n1a cc VSS rppd w=1u l=38.7u b=0
* wire load on the first-stage output
XCw1 n1a VSS cparasitic c=10f
.ends ota
