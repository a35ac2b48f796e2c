* ==================================================================================================
* csa_bias.spice: cascode, load, biases and switch drivers of the CSA
* ==================================================================================================
* At tt FOLD rests at ~1.28 V, CSAOUT at CSAIN (~2.67 V) and IB_LOAD at ~VDD - 0.91 V.

.subckt csa_bias CSAOUT FOLD NG3 IB_CSA IB_LOAD TEST_EN GQ GT QREF VDD VSS

*** NMOS cascode M4
* 40 uA, W=24u L=0.5u at gm/ID ~14. gm4 ~0.55 mS against the fold node sets the second pole
XM4 CSAOUT VB4 FOLD VSS sg13_hv_nmos w=24u l=0.5u ng=4

*** PMOS load
* 8 units of 5 uA, W=10u L=2u at gm/ID ~7 (vdsat ~0.2 V), gm 0.28 mS, ~7% of the output noise at
* tt. Neither degenerated nor cascoded, because CSAOUT rests at CSAIN, only Vsg(M1) ~0.52 V below
* VDD at ff_hot, and a tester's falling edge lifts it 80 mV more: M5 alone keeps ~0.2 V of
* Vsd - Vdsat there. Its ro (~0.5 Mohm) costs little, since in band Rin1 loads CSAOUT at 111 kohm
XM5_1 CSAOUT PG5 VDD VDD sg13_hv_pmos w=10u l=2u ng=2
XM5_2 CSAOUT PG5 VDD VDD sg13_hv_pmos w=10u l=2u ng=2
XM5_3 CSAOUT PG5 VDD VDD sg13_hv_pmos w=10u l=2u ng=2
XM5_4 CSAOUT PG5 VDD VDD sg13_hv_pmos w=10u l=2u ng=2
XM5_5 CSAOUT PG5 VDD VDD sg13_hv_pmos w=10u l=2u ng=2
XM5_6 CSAOUT PG5 VDD VDD sg13_hv_pmos w=10u l=2u ng=2
XM5_7 CSAOUT PG5 VDD VDD sg13_hv_pmos w=10u l=2u ng=2
XM5_8 CSAOUT PG5 VDD VDD sg13_hv_pmos w=10u l=2u ng=2
* load reference, one M5 unit (ratio 8)
XMR5 IB_LOAD IB_LOAD VDD VDD sg13_hv_pmos w=10u l=2u ng=2

*** cascode bias
* VB4: an M5 unit sources 5 uA into a 1/8 diode copy of M4 over four unit Rs plus RB4X (89.7 kohm
* = Vds3), so FOLD tracks the Rs drop at ~1.25 V. RB4T keeps MB4 saturated (Vds = Vgs - 0.3 V)
XMB4P VB4R IB_LOAD VDD VDD sg13_hv_pmos w=10u l=2u ng=2
XRB4T VB4R VB4T VSS rppd w=1u l=233u b=0
XMB4 VB4T VB4R SB4 VSS sg13_hv_nmos w=3u l=0.5u ng=1
XRB4X SB4   SB4_a VSS rppd w=1u l=349u b=0
XRB4_1 SB4_a SB4_b VSS rppd w=1u l=155u b=0
XRB4_2 SB4_b SB4_c VSS rppd w=1u l=155u b=0
XRB4_3 SB4_c SB4_d VSS rppd w=1u l=155u b=0
XRB4_4 SB4_d VSS   VSS rppd w=1u l=155u b=0

*** gate filters (design review D8)
* Each filter resistor is 10 Mohm of rhigh (w=0.5u l=3382u, drawn as a serpentine). It is linear,
* so the DC iteration sees an ordinary conductance, and no DC current flows through it.
* NG3: 10 pF, corner 1.6 kHz. Its 4kT/R reaches FOLD as sqrt(4kT/R)/(2 pi f C) times the array's
* 0.27 mS, ~0.9 pA/rtHz at 200 kHz against the Rs floor of 2.2 pA/rtHz
XRF3 NG3 IB_CSA VSS rhigh w=0.5u l=3382u b=0
XCF3_1 NG3 VSS cap_cmim w=57.74u l=57.74u
XCF3_2 NG3 VSS cap_cmim w=57.74u l=57.74u
* PG5: 15 pF to VDD, corner 1.1 kHz. M5 is not degenerated, so its gate needs the larger C
XRF5 PG5 IB_LOAD VSS rhigh w=0.5u l=3382u b=0
XCF5_1 PG5 VDD cap_cmim w=57.74u l=57.74u
XCF5_2 PG5 VDD cap_cmim w=57.74u l=57.74u
XCF5_3 PG5 VDD cap_cmim w=57.74u l=57.74u
* VB4: 5 pF. The cascode's gate noise reaches CSAOUT only through the fold node's capacitance. The
* capacitor returns to VDD, so that FOLD follows a supply step and M1's gate-drain overlap and gds
* put no charge on CSAIN; the DC level still comes from VB4R
XRF4 VB4 VB4R VDD rhigh w=0.5u l=3382u b=0
XCF4_1 VB4 VDD cap_cmim w=57.74u l=57.74u
XCF4_2 VB4 VDD cap_cmim w=57.74u l=57.74u
* QREF: FP's quiet level while TEST_EN is low. 10 Mohm to VSS gives the tester's idle level at DC,
* and 5 pF to VDD (50 us) makes it follow a supply step in band
XRFQ QREF VSS VSS rhigh w=0.5u l=3382u b=0
XCFQ QREF VDD cap_cmim w=57.74u l=57.74u

*** compensation
* Cc = 0.44 pF at CSAOUT to VDD, which CSAOUT follows. Loop crossover 53 MHz at Cd = 0. A larger
* Cc slows the 30 pF rise
XCC CSAOUT VDD cap_cmim w=17u l=17u

*** break-before-make driver
* GQ = NOR(END, GTD) and GT = NOR(ENB, GQD). A switch closes only after the other's gate has passed
* through two long-L inverters, a gap of ~2.8 ns at tt
XI1P ENB TEST_EN VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XI1N ENB TEST_EN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XI2P END ENB VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XI2N END ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XNQP1 NQ END VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XNQP2 GQ GTD NQ VDD sg13_hv_pmos w=2u l=0.4u ng=1
XNQN1 GQ END VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XNQN2 GQ GTD VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XNTP1 NT ENB VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XNTP2 GT GQD NT VDD sg13_hv_pmos w=2u l=0.4u ng=1
XNTN1 GT ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XNTN2 GT GQD VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XDQ1P GQB GQ VDD VDD sg13_hv_pmos w=1u l=3u ng=1
XDQ1N GQB GQ VSS VSS sg13_hv_nmos w=0.5u l=3u ng=1
XDQ2P GQD GQB VDD VDD sg13_hv_pmos w=1u l=3u ng=1
XDQ2N GQD GQB VSS VSS sg13_hv_nmos w=0.5u l=3u ng=1
XDT1P GTB GT VDD VDD sg13_hv_pmos w=1u l=3u ng=1
XDT1N GTB GT VSS VSS sg13_hv_nmos w=0.5u l=3u ng=1
XDT2P GTD GTB VDD VDD sg13_hv_pmos w=1u l=3u ng=1
XDT2N GTD GTB VSS VSS sg13_hv_nmos w=0.5u l=3u ng=1

*** estimated wire load
XCW3 CSAOUT VSS cparasitic c=30f

.ends csa_bias
