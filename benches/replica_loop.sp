* gadrix replica_loop bench
* ==================================================================================================
* replica_loop.sp: the replica's loop gain by Tian's method
* ==================================================================================================
.param vdd=3.3 cdet=10p ileak=1n ibias=10u qin=0 tq=1
.include benches/lib/fixture.spice
.include benches/lib/tester_idle.spice
.include ip/csa.spice
.include ip/shaper.spice

*** channel with the replica's loop opened
* The loop G -> M1 copy -> D -> cascode -> G is opened between its driven end GD and its loads G, so
* the replica's own VREF1, VREF2 and VGF stay connected to the channel.
xbias ibias ib_csa ib_load ib_rep ib_ota1 ib_ota2 ib_buf ib_lc vdd vdd vdd 0 bias
xcsa  csain csaout csaout test_en test_in vgf ib_csa ib_load vdd 0 csa
xrep  ib_rep vgf vref1 vref2 g gd vdd 0 replica
VPRB  g gd dc 0 ac 0
IPRB  0 g dc 0 ac 0
xsh   csaout sh1 sh2 vgf vref1 vref2 ib_ota1 ib_ota2 vdd 0 shaper
xlc   csain sh1 vref1 ib_lc vdd 0 lcomp
xbuf  sh2 out ib_buf vdd 0 buffer

.control
set wr_singlescale
set wr_vecnames
set prb_v = vprb
set prb_i = iprb
set prb_node = g
set prb_file = loop.dat
.endc
.include benches/lib/tian.ctl
.include benches/lib/quiet.ctl
.end
