* ==================================================================================================
* host.spice: the host's bias reference and code registers
* ==================================================================================================
* A deck must set ibias=0 (which silences the fixture's ideal IBIAS), code and trim with .param
* before including this file.

* IBIAS from the host's bandgap
* The host makes IBIAS as its 1.2 V bandgap over 120 kohm of rppd, 10 uA at tt, as the datasheet
* asks. The DAC's LSB is then 1.2 V times a ratio of rppd resistors at every corner.
VBG nbg 0 1.2
XRREF nbg nrefs 0 rppd w=1u l=464.1u b=0
VREFS nrefs 0 0
FREF vdd ibias VREFS 1

* code and trim registers
* Bit k of the integer nearest v(code) or v(trim), at VDD's level through 1 kohm. VCODE and VTRIM may
* be swept in a DC run or altered between runs.
VCODE code 0 {code}
VTRIM trim 0 {trim}
.func bit(x, k) {floor(floor(x + 0.5)/pow(2, k)) - 2*floor(floor(x + 0.5)/pow(2, k + 1))}
BD0 d0s 0 v = v(vdd)*bit(v(code), 0)
BD1 d1s 0 v = v(vdd)*bit(v(code), 1)
BD2 d2s 0 v = v(vdd)*bit(v(code), 2)
BD3 d3s 0 v = v(vdd)*bit(v(code), 3)
BD4 d4s 0 v = v(vdd)*bit(v(code), 4)
BD5 d5s 0 v = v(vdd)*bit(v(code), 5)
BD6 d6s 0 v = v(vdd)*bit(v(code), 6)
BT0 t0s 0 v = v(vdd)*bit(v(trim), 0)
BT1 t1s 0 v = v(vdd)*bit(v(trim), 1)
BT2 t2s 0 v = v(vdd)*bit(v(trim), 2)
BT3 t3s 0 v = v(vdd)*bit(v(trim), 3)
BT4 t4s 0 v = v(vdd)*bit(v(trim), 4)
RD0 d0s d0 1k
RD1 d1s d1 1k
RD2 d2s d2 1k
RD3 d3s d3 1k
RD4 d4s d4 1k
RD5 d5s d5 1k
RD6 d6s d6 1k
RT0 t0s t0 1k
RT1 t1s t1 1k
RT2 t2s t2 1k
RT3 t3s t3 1k
RT4 t4s t4 1k
