* gadrix undershoot bench: 50 fC; the largest excursion of OUT above its baseline from 5 to 30 us after
* the hit, over the peak (design review D1), the same-side tail at 5 us, and the D3 prints:
* I(Rp)/(N I(Rf)) and V(SUM1) - V(CSAIN) (figures from benches/measure.py)
.param vdd=3.3 cdet=10p ileak=1n ibias=10u qin=50f tq=2u
.include benches/lib/fixture.spice
.include benches/lib/tester_idle.spice
.include ip/csa.spice
.include ip/shaper.spice
.include ip/gadrix.spice
.include benches/lib/channel.spice
.control
set wr_singlescale
set wr_vecnames
* D3: Rf is xcsa.xcore.xmrf, Rp the eight xsh.xn1.xrp1..8 (drain on CSAOUT, source on SUM1)
save v(out) v(csain) v(xdut.xcore.xsh.sum1) @n.xdut.xcore.xcsa.xcore.xmrf.nsg13_hv_pmos[ids]
save @n.xdut.xcore.xsh.xn1.xrp1.nsg13_hv_pmos[ids] @n.xdut.xcore.xsh.xn1.xrp2.nsg13_hv_pmos[ids] @n.xdut.xcore.xsh.xn1.xrp3.nsg13_hv_pmos[ids] @n.xdut.xcore.xsh.xn1.xrp4.nsg13_hv_pmos[ids] @n.xdut.xcore.xsh.xn1.xrp5.nsg13_hv_pmos[ids] @n.xdut.xcore.xsh.xn1.xrp6.nsg13_hv_pmos[ids] @n.xdut.xcore.xsh.xn1.xrp7.nsg13_hv_pmos[ids] @n.xdut.xcore.xsh.xn1.xrp8.nsg13_hv_pmos[ids]
tran 5n 33u 0 10n
let rp_sum = @n.xdut.xcore.xsh.xn1.xrp1.nsg13_hv_pmos[ids] + @n.xdut.xcore.xsh.xn1.xrp2.nsg13_hv_pmos[ids] + @n.xdut.xcore.xsh.xn1.xrp3.nsg13_hv_pmos[ids] + @n.xdut.xcore.xsh.xn1.xrp4.nsg13_hv_pmos[ids] + @n.xdut.xcore.xsh.xn1.xrp5.nsg13_hv_pmos[ids] + @n.xdut.xcore.xsh.xn1.xrp6.nsg13_hv_pmos[ids] + @n.xdut.xcore.xsh.xn1.xrp7.nsg13_hv_pmos[ids] + @n.xdut.xcore.xsh.xn1.xrp8.nsg13_hv_pmos[ids]
let rp_over_nrf = rp_sum / (8 * @n.xdut.xcore.xcsa.xcore.xmrf.nsg13_hv_pmos[ids])
let sum1_minus_csain = v(xdut.xcore.xsh.sum1) - v(csain)
wrdata undershoot.dat v(out) rp_over_nrf sum1_minus_csain
.endc
.include benches/lib/hit.ctl
.end
