* ==================================================================================================
* discriminator.spice: leading-edge comparator with switched-current hysteresis
* ==================================================================================================
* HIT rises when OUT falls below VTH and falls when OUT is back above VTH plus the hysteresis. A
* PMOS pair on diode loads, a mirror second stage and two inverters; no cross-coupled load. While
* HIT is high a small current Ih, mirrored from IB, is drawn from the VTH-side diode, so the
* release trip sits Ih/gm of the pair above the firing trip
.subckt discriminator OUT VTH HIT IB VDD VSS

*** bias
* IB diode
* 2.5 uA at Vgs 0.80 V (nmos_L2 table at vgs 0.80, id_w 1.08 uA/um, gm/ID 8.4)
XMB IB IB VSS VSS sg13_hv_nmos w=2.5u l=2u ng=1
* PMOS reference sink
XMN1 PREF IB VSS VSS sg13_hv_nmos w=2.5u l=2u ng=1
* PMOS reference
* Vdsat 0.16 V for tail headroom (pmos_L2 table at vgs 0.80, id_w 0.20 uA/um)
XMPR PREF PREF VDD VDD sg13_hv_pmos w=12.5u l=2u ng=1
* tail, 3x reference
* 7.5 uA, speed of the pair
XMT TAIL PREF VDD VDD sg13_hv_pmos w=37.5u l=2u ng=3

*** input pair
* OUT side
* VTH side
* gm/ID 10 at 3.75 uA each (pmos_L2 table at vgs 0.80, id_w 0.20 uA/um); L 2u for matching;
* bulk on VDD keeps the tail's swing off VTH
XM1 NA OUT TAIL VDD sg13_hv_pmos w=20u l=2u ng=2
XM2 NB VTH TAIL VDD sg13_hv_pmos w=20u l=2u ng=2

*** diode loads
* gm/ID 6, long L for matching (nmos_L10 table at vgs 0.90, id_w 0.48 uA/um)
XMDA NA NA VSS VSS sg13_hv_nmos w=8u l=10u ng=1
XMDB NB NB VSS VSS sg13_hv_nmos w=8u l=10u ng=1

*** hysteresis current
* Ih sink on the VTH side
* long L, about 0.1x IB (nmos_L10 table at vgs 0.80, id_w 0.25 uA/um); 4.2 to 5.6 mV
XMH NB IB NH VSS sg13_hv_nmos w=1u l=10u ng=1
* Ih switch, on while HIT is high
* below the sink, not at NB: fewer DC failures
XMHS NH HIT VSS VSS sg13_hv_nmos w=1u l=1u ng=1
* dummy switch on NCB
* Its charge cancels the switch's on NH. Without it HIT's edge kicked NB up by 3 mV, NC fell back,
* and a hit at 1.16 to 1.19 times the threshold gave two HITs
XMHD NH NCB NH VSS sg13_hv_nmos w=1u l=1u ng=1

*** second stage
* diode copies
* 1:1 with the diodes: the current that slews NC sets the delay at small overdrive (570 ns at
* 1.1 times a 10 mV threshold at tt)
XM5 NP NA VSS VSS sg13_hv_nmos w=8u l=10u ng=1
XM6 NC NB VSS VSS sg13_hv_nmos w=8u l=10u ng=1
* PMOS mirror
* gm/ID 7, long L for matching (pmos_L5 table at vgs 0.90, id_w 0.18 uA/um)
XM7 NP NP VDD VDD sg13_hv_pmos w=24u l=5u ng=2
XM8 NC NP VDD VDD sg13_hv_pmos w=24u l=5u ng=2

*** output inverters
* first inverter
XMI1N NCB NC VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMI1P NCB NC VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
* output driver
* minimum L, 2x the first
XMI2N HIT NCB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMI2P HIT NCB VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1

*** estimated wire loads
* tail
XCW1 TAIL VSS cparasitic c=10f
* first-stage outputs
XCW2 NA VSS cparasitic c=10f
XCW3 NB VSS cparasitic c=10f
* second-stage output
XCW4 NC VSS cparasitic c=10f
* reference gate
XCW5 PREF VSS cparasitic c=10f
.ends discriminator
