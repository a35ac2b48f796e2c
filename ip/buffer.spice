* ==================================================================================================
* buffer.spice: NMOS source follower driving the output
* ==================================================================================================
* IN (SH2) rests at V_T = 0.8*VDD and falls by up to ~1.2 V at 50 fC; OUT follows one Vgs lower.
* Current: 5 uA (IB, the bias block's) into the diode XMD + 30 uA sink = 35 uA.
*
* XMF, follower: W=200u L=1u (10 fingers of 20u), 30 uA, weak/moderate inversion, gm/ID ~20
*   (tools/gmid/tables/nmos_L1.txt vgs 0.60: id_w 0.099 uA/um, gm/ID 22.8, gm_gds 145).
*   A high gm/ID keeps Vgs near Vt, so OUT keeps >= 0.3 V at the bottom of a 50 fC pulse at
*   ss_cold (IN down to 2.4 - 1.2 = 1.2 V); gm ~0.6 mS gives a 16 MHz output pole into 10 pF.
*   Body at VSS (no isolated p-well): gain ~0.85 from the body effect, which also sets the
*   nonlinearity (gmb/gm falls as OUT rises).
* XMS, sink: W=72u L=2u (6 fingers of 12u, 6x the diode), 30 uA, gm/ID ~12, Vdsat ~0.16 V
*   (tools/gmid/tables/nmos_L2.txt vgs 0.70: id_w 0.40 uA/um, vdsat 0.155 V, gm_gds 220): stays
*   in saturation down to OUT ~0.2 V; L = 2u for output resistance (Va ~18 V: 0.3 % of gain).
*   30 uA slews the 10 pF at 3 V/us, against ~1.7 V/us at the steepest fall of a 1 V pulse.
* XMD, diode: W=12u L=2u, 5 uA, Vgs ~0.7 V.
.subckt buffer IN OUT IB VDD VSS
XMD IB IB VSS VSS sg13_hv_nmos w=12u l=2u ng=1
XMS OUT IB VSS VSS sg13_hv_nmos w=72u l=2u ng=6
XMF VDD IN OUT VSS sg13_hv_nmos w=200u l=1u ng=10
* estimated wire loads
XCW1 IB VSS cparasitic c=20f
XCW2 OUT VSS cparasitic c=50f
.ends buffer
