* ==================================================================================================
* gadrix.spice: the charge readout channel, top level
* ==================================================================================================
* A deck must include ip/csa.spice and ip/shaper.spice along with this file. Signoff supplies only
* the leaf cells (bias, csa_core, csa_bias, replica, ota, buffer, lcomp).

.subckt gadrix CSAIN OUT TEST_EN TEST_IN IBIAS VDD VSS
* CSAFB is joined to CSAOUT here, at the one joint that the CSA loop bench opens in gadrix_core.
* The discriminator's two bias outputs go to VDD, where they carry nothing
xcore CSAIN OUT TEST_EN TEST_IN IBIAS VDD VSS CSAOUT CSAOUT VDD VDD gadrix_core
.ends gadrix

.subckt gadrix_core CSAIN OUT TEST_EN TEST_IN IBIAS VDD VSS CSAOUT CSAFB IB_DAC IB_CMP
xbias IBIAS IB_CSA IB_LOAD IB_REP IB_OTA1 IB_OTA2 IB_BUF IB_LC IB_DAC IB_CMP VDD VSS bias
xcsa CSAIN CSAOUT CSAFB TEST_EN TEST_IN VGF IB_CSA IB_LOAD VDD VSS csa
xrep IB_REP VGF VREF1 VREF2 GREP GREP VDD VSS replica
xsh CSAOUT SH1 SH2 VGF VREF1 VREF2 IB_OTA1 IB_OTA2 VDD VSS shaper
xlc CSAIN SH1 VREF1 IB_LC VDD VSS lcomp
xbuf SH2 OUT IB_BUF VDD VSS buffer
.ends gadrix_core
