* ==================================================================================================
* bias.spice: one reference current in, 5 uA per block out
* ==================================================================================================
* IBIAS: the bench sources 10 uA into the NMOS diode MN0A/MN0B (two unit devices).
* IB_LOAD: an NMOS unit sinks 5 uA out of the csa's PMOS diode (port at VDD - Vsg, ~2.2-2.8 V).
* IB_CSA, IB_REP, IB_OTA1, IB_OTA2, IB_BUF: PMOS units source 5 uA into each block's NMOS diode
* (port at one NMOS Vgs, ~0.8-1.6 V), mirrored from the PMOS diode MP0, whose 5 uA is sunk by MN2.
* Own draw besides the bench's 10 uA: the 5 uA of the MP0/MN2 branch.
* No cascodes: with L = 10 um (NMOS) and 5 um (PMOS) the outputs move < 0.5 % over 3.0-3.6 V.
*
* NMOS unit: W=6u L=10u, 5 uA, Vgs ~1.0 V, gm/ID ~4.8, Vdsat ~0.34 V
*   (tools/gmid/tables/nmos_L10.txt, vgs 1.00: id_w 0.82 uA/um, gm_gds 680 -> Va ~140 V).
*   Low gm/ID for current matching: sigma(Vt) = 7 mV*um/sqrt(60 um^2) = 0.9 mV -> 0.43 % per unit.
* PMOS unit: W=15u L=5u, 5 uA, Vsg ~1.0 V, gm/ID ~5.5, Vdsat ~0.25 V
*   (tools/gmid/tables/pmos_L5.txt, vgs 1.00: id_w 0.33 uA/um, gm_gds 1600 -> Va ~290 V).
*   sigma(Vt) = 4.5 mV*um/sqrt(75 um^2) = 0.52 mV -> 0.29 % per unit; headroom: port <= VDD - 1.4 V
*   at 3.0 V still leaves Vsd >= 1.4 V >> Vdsat.
.subckt bias IBIAS IB_CSA IB_LOAD IB_REP IB_OTA1 IB_OTA2 IB_BUF VDD VSS
* reference diode for the bench's 10 uA: two units, 5 uA each
XMN0A IBIAS IBIAS VSS VSS sg13_hv_nmos w=6u l=10u ng=1
XMN0B IBIAS IBIAS VSS VSS sg13_hv_nmos w=6u l=10u ng=1
* IB_LOAD: 5 uA sunk (one unit, ratio 1:2 to the diode)
XMN1 IB_LOAD IBIAS VSS VSS sg13_hv_nmos w=6u l=10u ng=1
* PMOS reference branch: MN2 sinks 5 uA out of the PMOS diode MP0
XMN2 PREF IBIAS VSS VSS sg13_hv_nmos w=6u l=10u ng=1
XMP0 PREF PREF VDD VDD sg13_hv_pmos w=15u l=5u ng=1
* sourced outputs, 1:1 to MP0
XMP1 IB_CSA  PREF VDD VDD sg13_hv_pmos w=15u l=5u ng=1
XMP2 IB_REP  PREF VDD VDD sg13_hv_pmos w=15u l=5u ng=1
XMP3 IB_OTA1 PREF VDD VDD sg13_hv_pmos w=15u l=5u ng=1
XMP4 IB_OTA2 PREF VDD VDD sg13_hv_pmos w=15u l=5u ng=1
XMP5 IB_BUF  PREF VDD VDD sg13_hv_pmos w=15u l=5u ng=1
* estimated wire loads
XCW1 IBIAS VSS cparasitic c=20f
XCW2 PREF VSS cparasitic c=20f
.ends bias
