* gadrix ota_headroom bench
* ==================================================================================================
* ota_headroom.sp: output headroom of the shaper otas
* ==================================================================================================
.param vdd=3.3 cdet=10p ileak=1n ibias=10u qin=50f tq=3u
.include benches/lib/fixture.spice
.include benches/lib/tester_idle.spice
.include ip/csa.spice
.include ip/shaper.spice
.include ip/gadrix.spice
.include benches/lib/channel.spice
.control
set wr_singlescale
set wr_vecnames

*** output devices
* PSP's vsat is Vds - vdss in the device's own frame, so for these PMOS it is Vsd - Vdsat at the
* inner drain and source. vdss is the drain saturation voltage at the actual bias.
save v(out) v(xdut.xcore.sh1) v(xdut.xcore.sh2)
save @n.xdut.xcore.xsh.xa1.xm6.nsg13_hv_pmos[vsat] @n.xdut.xcore.xsh.xa1.xm6.nsg13_hv_pmos[vdss]
save @n.xdut.xcore.xsh.xa2.xm6.nsg13_hv_pmos[vsat] @n.xdut.xcore.xsh.xa2.xm6.nsg13_hv_pmos[vdss]
tran 2n 8u 0 2n
let sh1 = v(xdut.xcore.sh1)
let sh2 = v(xdut.xcore.sh2)
let ota1_vsat = @n.xdut.xcore.xsh.xa1.xm6.nsg13_hv_pmos[vsat]
let ota1_vdss = @n.xdut.xcore.xsh.xa1.xm6.nsg13_hv_pmos[vdss]
let ota2_vsat = @n.xdut.xcore.xsh.xa2.xm6.nsg13_hv_pmos[vsat]
let ota2_vdss = @n.xdut.xcore.xsh.xa2.xm6.nsg13_hv_pmos[vdss]
wrdata ota_headroom.dat v(out) sh1 sh2 ota1_vsat ota1_vdss ota2_vsat ota2_vdss
let supply = @vdd[dc]
echo "supply_v = $&supply"
.endc
.include benches/lib/hit.ctl
.end
