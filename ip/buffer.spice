* ==================================================================================================
* buffer.spice: NMOS source follower driving the output
* ==================================================================================================
.subckt buffer IN OUT IB VDD VSS
* diode: W=12u L=2u, 5 uA, Vgs ~0.7 V
XMD IB IB VSS VSS sg13_hv_nmos w=12u l=2u ng=1
* sink: W=72u L=2u, 6x the diode, 30 uA at gm/ID ~12 and Vdsat ~0.16 V (nmos_L2 table at vgs 0.70,
* id_w 0.40 uA/um, gm_gds 220), so it stays saturated down to OUT ~0.2 V. L = 2u gives Va ~18 V,
* 0.3 % of the gain. 30 uA slews 10 pF at 3 V/us, against ~1.7 V/us at the fall of a 1 V pulse
XMS OUT IB VSS VSS sg13_hv_nmos w=72u l=2u ng=6
* follower: W=200u L=1u, 30 uA at gm/ID ~20 (nmos_L1 table at vgs 0.60, id_w 0.099 uA/um, gm/ID
* 22.8, gm_gds 145). The high gm/ID keeps Vgs near Vt, so OUT stays >= 0.3 V at the bottom of a
* 50 fC pulse at ss_cold (IN down to 1.2 V). gm ~0.6 mS puts the output pole into 10 pF at 16 MHz.
* The body is on VSS, which sets the gain (~0.85) and the nonlinearity through gmb/gm
XMF VDD IN OUT VSS sg13_hv_nmos w=200u l=1u ng=10
* estimated wire loads
XCW1 IB VSS cparasitic c=20f
XCW2 OUT VSS cparasitic c=50f
.ends buffer
