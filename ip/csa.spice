* ==================================================================================================
* csa.spice: charge-sensitive amplifier, the drawn core and its biases
* ==================================================================================================
* CSAFB (the output-side end of Cf and Rf) is joined to CSAOUT one level up, so that the loop bench
* can open that joint.

.subckt csa CSAIN CSAOUT CSAFB TEST_EN TEST_IN VGF IB_CSA IB_LOAD VDD VSS
xcore CSAIN CSAFB FOLD NG3 IB_CSA VGF GQ GT TEST_IN QREF VDD VSS csa_core
xbias CSAOUT FOLD NG3 IB_CSA IB_LOAD TEST_EN GQ GT QREF VDD VSS csa_bias

*** estimated coupling between the blocks' wires
* GQ, GT and TEST_EN run about 20 um from csa_bias's drivers past the wires of NG3 and CSAIN, with a
* VSS shield between. Two Metal2 wires side by side couple 0.1 fF/um in the drawn core (GQ against
* QREF, 3.0 fF over 31 um), and a shield leaves about 2% of that. GT is routed on the far side of
* GQ, so it gets half
XCK1 GQ      NG3   cparasitic c=40a
XCK2 GT      NG3   cparasitic c=20a
XCK3 TEST_EN NG3   cparasitic c=20a
XCK4 GQ      CSAIN cparasitic c=40a
XCK5 GT      CSAIN cparasitic c=20a
XCK6 TEST_EN CSAIN cparasitic c=20a
.ends csa
