* ==================================================================================================
* host_bias.spice: the host's bias reference for IBIAS, as in host.spice without its code registers
* ==================================================================================================
* A deck must set ibias=0 (which silences the fixture's ideal IBIAS) with .param before including
* this file.

* IBIAS from the host's bandgap
* The host makes IBIAS as its 1.2 V bandgap over 120 kohm of rppd, 10 uA at tt, as the datasheet
* asks. The DAC's LSB is then 1.2 V times a ratio of rppd resistors at every corner.
VBG nbg 0 1.2
XRREF nbg nrefs 0 rppd w=1u l=464.1u b=0
VREFS nrefs 0 0
FREF vdd ibias VREFS 1
