* gadrix undershoot_vref1 bench
* ==================================================================================================
* undershoot_vref1.sp: undershoot with a test offset on VREF1
* ==================================================================================================
.param vdd=3.3 cdet=10p ileak=1n ibias=10u qin=50f tq=2u vref1_offset=0
.include benches/lib/fixture.spice
.include benches/lib/tester_idle.spice
.include ip/csa.spice
.include ip/shaper.spice

*** channel with an offset between the replica and the shaper
xbias ibias ib_csa ib_load ib_rep ib_ota1 ib_ota2 ib_buf ib_lc vdd vdd vdd 0 bias
xcsa  csain csaout csaout test_en test_in vgf ib_csa ib_load vdd 0 csa
xrep  ib_rep vgf vref1_replica vref2 grep grep vdd 0 replica
* test stimulus: VREF1 at the shaper is the replica's VREF1 plus vref1_offset
VOFFSET vref1 vref1_replica dc {vref1_offset}
xsh   csaout sh1 sh2 vgf vref1 vref2 ib_ota1 ib_ota2 vdd 0 shaper
xlc   csain sh1 vref1_replica ib_lc vdd 0 lcomp
xbuf  sh2 out ib_buf vdd 0 buffer

.control
set wr_singlescale
set wr_vecnames
save v(out) v(csain) v(xsh.sum1) @n.xcsa.xcore.xmrf.nsg13_hv_pmos[ids]
save @n.xsh.xn1.xrp1.nsg13_hv_pmos[ids] @n.xsh.xn1.xrp2.nsg13_hv_pmos[ids] @n.xsh.xn1.xrp3.nsg13_hv_pmos[ids] @n.xsh.xn1.xrp4.nsg13_hv_pmos[ids]
save @n.xsh.xn1.xrp5.nsg13_hv_pmos[ids] @n.xsh.xn1.xrp6.nsg13_hv_pmos[ids] @n.xsh.xn1.xrp7.nsg13_hv_pmos[ids] @n.xsh.xn1.xrp8.nsg13_hv_pmos[ids]
tran 5n 33u 0 10n
let rp_sum = @n.xsh.xn1.xrp1.nsg13_hv_pmos[ids] + @n.xsh.xn1.xrp2.nsg13_hv_pmos[ids] + @n.xsh.xn1.xrp3.nsg13_hv_pmos[ids] + @n.xsh.xn1.xrp4.nsg13_hv_pmos[ids] + @n.xsh.xn1.xrp5.nsg13_hv_pmos[ids] + @n.xsh.xn1.xrp6.nsg13_hv_pmos[ids] + @n.xsh.xn1.xrp7.nsg13_hv_pmos[ids] + @n.xsh.xn1.xrp8.nsg13_hv_pmos[ids]
let rp_over_nrf = rp_sum / (8 * @n.xcsa.xcore.xmrf.nsg13_hv_pmos[ids])
let sum1_minus_csain = v(xsh.sum1) - v(csain)
wrdata undershoot.dat v(out) rp_over_nrf sum1_minus_csain
let offset = @voffset[dc] * 1e3
echo "vref1_offset_mv = $&offset"
.endc
.include benches/lib/hit.ctl
.end
