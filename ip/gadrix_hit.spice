* ==================================================================================================
* gadrix_hit.spice: the channel with its threshold DAC and discriminator
* ==================================================================================================
* A deck must include ip/csa.spice, ip/shaper.spice and ip/gadrix.spice along with this file.
* Signoff supplies the leaf cells (those of gadrix, bandgap, thdac and discriminator). The bandgap's
* second output, for a second channel, sits on VDD and carries nothing.

.subckt gadrix_hit CSAIN OUT TEST_EN TEST_IN IBIAS D0 D1 D2 D3 D4 D5 D6 T0 T1 T2 T3 T4 HIT VDD VSS
xcore CSAIN OUT TEST_EN TEST_IN IBIAS VDD VSS CSAOUT CSAOUT IB_DAC IB_CMP gadrix_core
xref IB_REF VDD REFG REFG VDD VSS bandgap
xdac D0 D1 D2 D3 D4 D5 D6 T0 T1 T2 T3 T4 VTH IB_REF IB_DAC VDD VSS thdac
xdisc OUT VTH HIT IB_CMP VDD VSS discriminator
.ends gadrix_hit
