* ==================================================================================================
* gadrix_hit.spice: the channel with its threshold DAC and discriminator
* ==================================================================================================
* A deck must include ip/csa.spice, ip/shaper.spice and ip/gadrix.spice along with this file.
* Signoff supplies the leaf cells (those of gadrix, thdac and discriminator).

.subckt gadrix_hit CSAIN OUT TEST_EN TEST_IN IBIAS D0 D1 D2 D3 D4 D5 D6 T0 T1 T2 T3 T4 HIT VDD VSS
xcore CSAIN OUT TEST_EN TEST_IN IBIAS VDD VSS CSAOUT CSAOUT IB_DAC IB_CMP gadrix_core
xdac D0 D1 D2 D3 D4 D5 D6 T0 T1 T2 T3 T4 VTH IB_DAC VDD VSS thdac
xdisc OUT VTH HIT IB_CMP VDD VSS discriminator
.ends gadrix_hit
