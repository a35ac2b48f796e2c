* ==================================================================================================
* registers.spice: the host's code and trim registers for the DAC's bit inputs
* ==================================================================================================
* A deck must set code and trim with .param before including this file.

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
