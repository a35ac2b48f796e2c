* gadrix threshold reference loop bench
* ==================================================================================================
* bandgap_loop.sp: the reference's loop gain by Tian's method
* ==================================================================================================
.param vdd=3.3
VDD vdd 0 {vdd}

*** reference with its loop opened
* The loop ota -> M5 -> PMOS mirror -> Q1, Q2 and R1 -> ota is opened between the ota's output OUT,
* its driven end, and M5's gate G, its load. Both outputs load a 64-unit NMOS diode as thdac's XMR
xbg ra rb g gd vdd 0 bandgap
VPRB g gd dc 0 ac 0
IPRB 0 g dc 0 ac 0
XLA ra ra 0 0 sg13_hv_nmos w=32u l=120u ng=64
XLB rb rb 0 0 sg13_hv_nmos w=32u l=120u ng=64

.control
set wr_singlescale
set wr_vecnames
op
let ia = @n.xla.nsg13_hv_nmos[ids]
echo "ia_ua = $&ia"
set prb_v = vprb
set prb_i = iprb
set prb_node = g
set prb_file = loop.dat
.endc
.include benches/lib/tian.ctl
.end
