* gadrix csa_loop bench
* ==================================================================================================
* csa_loop.sp: the CSA's loop gain by Tian's method
* ==================================================================================================
.param vdd=3.3 cdet=10p ileak=1n ibias=10u qin=0 tq=1
.include benches/lib/fixture.spice
.include benches/lib/tester_idle.spice
.include ip/csa.spice
.include ip/shaper.spice
.include ip/gadrix.spice
XDUT csain out test_en test_in ibias vdd 0 csaout csafb vdd vdd gadrix_core
* The loop is opened only at the joint of CSAOUT and CSAFB, so the shaper stays on as the load.
* The probe is in series from CSAOUT (amplifier side) to CSAFB (feedback side), zero volts at DC
VPRB csafb csaout dc 0 ac 0
IPRB 0 csafb dc 0 ac 0
.control
set wr_singlescale
set wr_vecnames
set prb_v = vprb
set prb_i = iprb
set prb_node = csafb
set prb_file = loop.dat
.endc
.include benches/lib/tian.ctl
.include benches/lib/quiet.ctl
.end
