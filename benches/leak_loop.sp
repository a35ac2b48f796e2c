* gadrix leak_loop bench
* ==================================================================================================
* leak_loop.sp: the leakage servo's loop gain by Tian's method
* ==================================================================================================
.param vdd=3.3 cdet=10p ileak=10n ibias=10u qin=0 tq=1
.include benches/lib/fixture.spice
.include benches/lib/tester_idle.spice
.include ip/csa.spice
.include ip/shaper.spice

*** channel with the servo's loop opened
* The loop CSAIN -> CSA -> Rp -> SH1 -> servo -> sink -> CSAIN is opened at the servo's input, so
* ota #2 and the follower still load SH1.
xbias ibias ib_csa ib_load ib_rep ib_ota1 ib_ota2 ib_buf ib_lc vdd vdd vdd 0 bias
xcsa  csain csaout csaout test_en test_in vgf ib_csa ib_load vdd 0 csa
xrep  ib_rep vgf vref1 vref2 grep grep vdd 0 replica
xsh   csaout sh1 sh2 vgf vref1 vref2 ib_ota1 ib_ota2 vdd 0 shaper
VPRB  sense sh1 dc 0 ac 0
IPRB  0 sense dc 0 ac 0
xlc   csain sense vref1 ib_lc vdd 0 lcomp
xbuf  sh2 out ib_buf vdd 0 buffer

.control
set wr_singlescale
set wr_vecnames
set prb_v = vprb
set prb_i = iprb
set prb_node = sense
set prb_file = loop.dat
.endc
.include benches/lib/tian.ctl
.include benches/lib/quiet.ctl
.end
