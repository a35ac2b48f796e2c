* ideal CR-(RC)^2 pulse for the undershoot measurement (design review D1)
* ==================================================================================================
* crrc2_ideal.sp: an ideal CR-(RC)^2 source for the undershoot test
* ==================================================================================================
.param tq=2u
* 50 fC in 10 ns into 0.25 pF
IQ 0 q pulse(0 {50f/10n} {tq} 1n 1n 9n 1)
CF q 0 0.25p
RF q 0 1e15
EQ s 0 q 0 1
* tau = 0.5 us (typical), ideal VCVS buffers
C1a s a1 1p
R1a a1 0 500k
E1a b1 0 a1 0 1
R2a b1 c1 500k
C2a c1 0 1p
E2a d1 0 c1 0 1
R3a d1 e1 500k
C3a e1 0 1p
* falls 1 V from a 1.4 V baseline like OUT. The 200 mV step on q peaks at 0.2707 of it
EOa outa 0 e1 0 {-1/(0.2*0.2707)}
VBa outa_b outa 1.4
* tau = 0.605 us (the ss corners' rppd and cmim both +10%)
C1b s a2 1.21p
R1b a2 0 500k
E1b b2 0 a2 0 1
R2b b2 c2 500k
C2b c2 0 1.21p
E2b d2 0 c2 0 1
R3b d2 e2 500k
C3b e2 0 1.21p
EOb outb 0 e2 0 {-1/(0.2*0.2707)}
VBb outb_b outb 1.4
.control
set wr_singlescale
set wr_vecnames
tran 5n 33u 0 10n
let out_a = v(outa_b)
let out_b = v(outb_b)
wrdata crrc2_ideal.dat out_a out_b
.endc
.end
