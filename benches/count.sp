* gadrix counting bench
* ==================================================================================================
* count.sp: hits counted by the logic and read back over SPI
* ==================================================================================================
.param vdd=3.3 vddd=1.2 cdet=10p ileak=1n ibias=10u qin=0 tq=3u
.include benches/lib/fixture.spice
.include ip/csa.spice
.include ip/shaper.spice
.include ip/gadrix.spice
.include ip/gadrix_hit.spice
.include ip/shift_up.spice
.include ip/shift_down.spice
.include ip/vddd_good.spice
.include ip/hold_gate.spice
.include ip/gadrix_io.spice

* logic supply
VDDD vddd 0 {vddd}

* tester disconnected
VTIN tin_src 0 0
RTIN tin_src test_in 50

* hits
* Six hits 10 us apart from 14 us: 4, 0.8, 20, 0.5, 50 and 8 fC. The threshold (code 7) is near
* 2 fC, so four are above it. The fixture's own IQ stays at zero.
IHITS vdd csain pwl(0 0
+ 14u 0 14.001u 0.4u 14.010u 0.4u 14.011u 0
+ 24u 0 24.001u 0.08u 24.010u 0.08u 24.011u 0
+ 34u 0 34.001u 2u 34.010u 2u 34.011u 0
+ 44u 0 44.001u 0.05u 44.010u 0.05u 44.011u 0
+ 54u 0 54.001u 5u 54.010u 5u 54.011u 0
+ 64u 0 64.001u 0.8u 64.010u 0.8u 64.011u 0)

* channel A and its crossings
XDUT csain out test_en test_in ibias d0 d1 d2 d3 d4 d5 d6 t0 t1 t2 t3 t4 hit vdd 0 gadrix_hit
XIO c0 c1 c2 c3 c4 c5 c6 r0 r1 r2 r3 r4 ten rdy hitl d0 d1 d2 d3 d4 d5 d6 t0 t1 t2 t3 t4 test_en hit
+ vddd vdd 0 gadrix_io

* logic and host in Icarus
* count_host holds gadrix_ctrl, its 1 MHz clk and the SPI host (5 MHz sclk), all in Icarus: the
* logic pins come from the host chip's core and meet no transistor of the IP. The IP's crossings
* are analog: HIT comes back through the down-shifter, and the code, trim, TEST_EN and RDY leave
* through a standard cell's 1 kohm into the up-shifters.
.model host_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/count_host.vvp"]
AHOST [hitl_d] [c6_o c5_o c4_o c3_o c2_o c1_o c0_o r4_o r3_o r2_o r1_o r0_o ten_o rdy_o] host_logic
.model to_logic adc_bridge in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=1n fall_delay=1n
.model from_logic dac_bridge out_low=0 out_high={vddd} out_undef={0.5*vddd} t_rise=2n t_fall=2n
AIN [hitl] [hitl_d] to_logic
AOUT [c6_o c5_o c4_o c3_o c2_o c1_o c0_o r4_o r3_o r2_o r1_o r0_o ten_o rdy_o]
+ [c6_s c5_s c4_s c3_s c2_s c1_s c0_s r4_s r3_s r2_s r1_s r0_s ten_s rdy_s] from_logic

* pins
RC0   c0_s   c0   1k
RC1   c1_s   c1   1k
RC2   c2_s   c2   1k
RC3   c3_s   c3   1k
RC4   c4_s   c4   1k
RC5   c5_s   c5   1k
RC6   c6_s   c6   1k
RR0   r0_s   r0   1k
RR1   r1_s   r1   1k
RR2   r2_s   r2   1k
RR3   r3_s   r3   1k
RR4   r4_s   r4   1k
RTEN  ten_s  ten  1k
RRDY  rdy_s  rdy  1k
CHITL hitl 0 5f

* step guide
* Breakpoints every 1 ns for the first 20 ns, on a node of its own: the logic's outputs leave their
* undefined level there and the up-shifters settle, and a run that reached that time in one 10 ns
* step stopped with "timestep too small" at ff_cold (the failure log, section 11)
VSTEPS steps 0 pwl(0 0 1n 0 2n 0 3n 0 4n 0 5n 0 6n 0 7n 0 8n 0 9n 0 10n 0 11n 0 12n 0 13n 0 14n 0
+ 15n 0 16n 0 17n 0 18n 0 19n 0 20n 1)
RSTEPS steps 0 1k

.control
set wr_singlescale
set wr_vecnames
save v(out) v(hit) v(hitl) v(d0) v(d2) v(test_en) v(rdy)
echo "count_expected = 4"
tran 5n 86u 0 10n
wrdata count v(hit) v(hitl) v(out) v(d0) v(test_en) v(rdy)
.endc
.end
