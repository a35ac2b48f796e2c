* gadrix shaper_loops bench
* ==================================================================================================
* shaper_loops.sp: the otas' loop gains in their integrators
* ==================================================================================================
.param vdd=3.3 cdet=10p ileak=1n ibias=10u qin=0 tq=1
.include benches/lib/fixture.spice
.include benches/lib/tester_idle.spice
.include ip/csa.spice
.include ip/shaper.spice
* The channel is built here from the shaper's own shnet1 and shnet2, so that a probe can open each
* ota's loop between its output and its network, with the next stage still as its load.
xbias ibias ib_csa ib_load ib_rep ib_ota1 ib_ota2 ib_buf ib_lc vdd vdd vdd 0 bias
xcsa csain csaout csaout test_en test_in vgf ib_csa ib_load vdd 0 csa
xrep ib_rep vgf vref1 vref2 grep grep vdd 0 replica
xn1 csaout sum1 sh1 vgf vdd 0 shnet1
xo1 vref1 sum1 o1 ib_ota1 vdd 0 ota
VPRB1 sh1 o1 dc 0 ac 0
IPRB1 0 sh1 dc 0 ac 0
xn2 sh1 sum2 sh2 vdd 0 shnet2
xo2 vref2 sum2 o2 ib_ota2 vdd 0 ota
VPRB2 sh2 o2 dc 0 ac 0
IPRB2 0 sh2 dc 0 ac 0
xlc csain sh1 vref1 ib_lc vdd 0 lcomp
xbuf sh2 out ib_buf vdd 0 buffer
.control
set wr_singlescale
set wr_vecnames
* ota #1
set prb_v = vprb1
set prb_i = iprb1
set prb_node = sh1
set prb_file = loop1.dat
.endc
.include benches/lib/tian.ctl
.control
* ota #2
set prb_v = vprb2
set prb_i = iprb2
set prb_node = sh2
set prb_file = loop2.dat
.endc
.include benches/lib/tian.ctl
.include benches/lib/quiet.ctl
.end
