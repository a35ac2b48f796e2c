* ==================================================================================================
* gadrix.spice: the charge readout channel, top level
* ==================================================================================================
* Ports: CSAIN (detector), OUT (shaped pulse, falls from its baseline by 20 mV/fC), TEST_EN (tester
* injection enable), TEST_IN (tester step, 0 V when idle), IBIAS (10 uA sourced in by the bench),
* VDD (3.0 to 3.6 V), VSS.
* The leaves (bias, csa, replica, ota, buffer) come from their own files; shaper.spice is the level
* between. A deck includes this file and ip/shaper.spice; signoff puts in the leaves.

.subckt gadrix CSAIN OUT TEST_EN TEST_IN IBIAS VDD VSS
* CSAFB, the output-side end of Cf and Rf, is joined to CSAOUT here: the one joint that the CSA
* loop bench opens (gadrix_core).
xcore CSAIN OUT TEST_EN TEST_IN IBIAS VDD VSS CSAOUT CSAOUT gadrix_core
.ends gadrix

.subckt gadrix_core CSAIN OUT TEST_EN TEST_IN IBIAS VDD VSS CSAOUT CSAFB
xbias IBIAS IB_CSA IB_LOAD IB_REP IB_OTA1 IB_OTA2 IB_BUF VDD VSS bias
xcsa CSAIN CSAOUT CSAFB TEST_EN TEST_IN VGF IB_CSA IB_LOAD VDD VSS csa
xrep IB_REP VGF VREF1 VREF2 VDD VSS replica
xsh CSAOUT SH2 VGF VREF1 VREF2 IB_OTA1 IB_OTA2 VDD VSS shaper
xbuf SH2 OUT IB_BUF VDD VSS buffer
.ends gadrix_core
