* gadrix csa_core_noise bench
* ==================================================================================================
* csa_core_noise.sp: noise current of the fold sink at FOLD
* ==================================================================================================
.param vdd=3.3 vsg1=0.63 vfold=1.25 iref=5u iunit=20u

* supply and the core
VDD vdd 0 {vdd}
XDUT csain csain fold ng3 ib_csa vdd vdd 0 0 0 vdd 0 csa_core

* CSAIN and CSAFB together below VDD, Rf off (VGF at VDD), SWQ on, SWT off
VCSAIN vdd csain dc {vsg1}

* FOLD held at 1.25 V. HSENSE turns VFOLD's current into volts (1 ohm), so .noise at v(sense)
* reads A/sqrt(Hz)
VFOLD fold 0 dc {vfold} ac 1
HSENSE sense 0 VFOLD 1

* reference current from VDD
XRIB vdd ibs 0 rppd w=1u l=39u b=0
IREF ibs ib_csa dc {iref}
* NG3's filter is 10 Mohm of rhigh and 100 pF (160 Hz). With 10 pF the filter resistor's own noise
* (0.41 uV/sqrt(Hz) over 60 at 100 kHz) adds 30% to the sink's power.
* rhigh's body is tied to IB_CSA, because on VSS its model warns (V(i2,c) > vmax) and the operating
* point needs gmin stepping.
XRNG ib_csa ng3 ib_csa rhigh w=1u l=7000u b=0
XCNG ng3 0 cap_cmim w=258.2u l=258.2u

* unit Rs copy at the unit current
IRS 0 rs_copy dc {iunit}
XRS rs_copy 0 0 rppd w=1u l=155u b=0

* absolute temperature for 4kT
BTEMP kelvin 0 v=temper+273.15

.control
* An operating point that only the transient fallback would find must give an error, not a value.
optran 1 1 1 10p 20p 0

* the unit Rs at this corner, and the floor of twelve
op
let rs = v(rs_copy) / @irs[dc]
let floor = sqrt(12 * 4 * 1.380649e-23 * v(kelvin) / rs)
set rs_ohm = "$&rs"
set floor_a = "$&floor"

* core at its levels, M1's noise included and only printed
noise v(sense) vfold dec 10 10k 1meg
setplot noise1
let core = onoise_spectrum[10]
let core_hz = frequency[10]
set core_a = "$&core"
set core_hz = "$&core_hz"

* M1 off, the sink alone for the ratio
alter vcsain dc = 0
op
let sink_dc = -i(vfold)
set sink_dc_a = "$&sink_dc"
noise v(sense) vfold dec 10 10k 1meg
setplot noise3
let sink = onoise_spectrum[10]
let ratio = sink / $floor_a

* figures
let rs_kohm = $rs_ohm / 1e3
let floor_pa = $floor_a * 1e12
let core_pa = $core_a * 1e12
let sink_pa = sink * 1e12
let sink_ua = $sink_dc_a * 1e6
let at_khz = $core_hz / 1e3
echo "noise_at_khz = $&at_khz"
echo "rs_kohm = $&rs_kohm"
echo "sink_current_ua = $&sink_ua"
echo "rs_floor_pa = $&floor_pa"
echo "fold_core_noise_pa = $&core_pa"
echo "fold_sink_noise_pa = $&sink_pa"
echo "fold_noise_ratio = $&ratio"
.endc
.end
