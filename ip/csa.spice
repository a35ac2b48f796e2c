* ==================================================================================================
* csa.spice: charge-sensitive amplifier, the drawn core and its biases
* ==================================================================================================
* CSAFB (the output-side end of Cf and Rf) is joined to CSAOUT one level up, so that the loop bench
* can open that joint.

.subckt csa CSAIN CSAOUT CSAFB TEST_EN TEST_IN VGF IB_CSA IB_LOAD VDD VSS
xcore CSAIN CSAFB FOLD NG3 IB_CSA VGF GQ GT TEST_IN VDD VSS csa_core
xbias CSAOUT FOLD NG3 IB_CSA IB_LOAD TEST_EN GQ GT VDD VSS csa_bias
.ends csa
