* ==================================================================================================
* bias.spice: one reference current in, 5 uA per block out
* ==================================================================================================
* No cascodes are used. With L = 10 um (NMOS) and 5 um (PMOS) the outputs move less than 0.5 % over
* 3.0 to 3.6 V.
.subckt bias IBIAS IB_CSA IB_LOAD IB_REP IB_OTA1 IB_OTA2 IB_BUF IB_LC IB_DAC IB_CMP VDD VSS
* reference diode, two NMOS units
* NMOS unit W=6u L=10u, 5 uA: Vgs ~1.0 V, gm/ID ~4.8, Vdsat ~0.34 V, Va ~140 V (nmos_L10 table at
* vgs 1.00, id_w 0.82 uA/um, gm_gds 680). Low gm/ID for matching, sigma(Vt) = 7 mV*um/sqrt(60 um^2)
* = 0.9 mV, 0.43 % a unit
XMN0A IBIAS IBIAS VSS VSS sg13_hv_nmos w=6u l=10u ng=1
XMN0B IBIAS IBIAS VSS VSS sg13_hv_nmos w=6u l=10u ng=1
* IB_LOAD sink, one unit
XMN1 IB_LOAD IBIAS VSS VSS sg13_hv_nmos w=6u l=10u ng=1
* PMOS reference branch
XMN2 PREF IBIAS VSS VSS sg13_hv_nmos w=6u l=10u ng=1
* PMOS unit W=15u L=5u, 5 uA: Vsg ~1.0 V, gm/ID ~5.5, Vdsat ~0.25 V, Va ~290 V (pmos_L5 table at
* vgs 1.00, id_w 0.33 uA/um, gm_gds 1600). sigma(Vt) = 4.5 mV*um/sqrt(75 um^2) = 0.52 mV, 0.29 % a
* unit. The ports sit at one NMOS Vgs (0.8 to 1.6 V), which leaves Vsd >= 1.4 V at 3.0 V
XMP0 PREF PREF VDD VDD sg13_hv_pmos w=15u l=5u ng=1
* sourced outputs
XMP1 IB_CSA  PREF VDD VDD sg13_hv_pmos w=15u l=5u ng=1
XMP2 IB_REP  PREF VDD VDD sg13_hv_pmos w=15u l=5u ng=1
XMP3 IB_OTA1 PREF VDD VDD sg13_hv_pmos w=15u l=5u ng=1
XMP4 IB_OTA2 PREF VDD VDD sg13_hv_pmos w=15u l=5u ng=1
XMP5 IB_BUF  PREF VDD VDD sg13_hv_pmos w=15u l=5u ng=1
* 1 uA for the leakage servo, a fifth of a unit's W
XMP6 IB_LC   PREF VDD VDD sg13_hv_pmos w=3u l=5u ng=1
* the threshold DAC's VREST follower (0.7875 uA, its scale from the threshold reference) and the
* discriminator (2.5 uA), 0.1575 and a half of a unit. In gadrix alone both drains sit on VDD and
* carry nothing
XMP7 IB_DAC  PREF VDD VDD sg13_hv_pmos w=2.3625u l=5u ng=1
XMP8 IB_CMP  PREF VDD VDD sg13_hv_pmos w=7.5u l=5u ng=1
* estimated wire loads
XCW1 IBIAS VSS cparasitic c=20f
XCW2 PREF VSS cparasitic c=20f
.ends bias
