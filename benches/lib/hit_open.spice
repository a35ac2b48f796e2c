* ==================================================================================================
* hit_open.spice: gadrix_hit with the discriminator's input opened
* ==================================================================================================
* gadrix_hit's four blocks, with VPROBE between OUT and the discriminator. A DC sweep of VPROBE
* finds the level below OUT's rest at which HIT fires, with every offset of the channel, the DAC
* and the discriminator in it.
XCORE csain out test_en test_in ibias vdd 0 csaout csaout ib_dac ib_cmp gadrix_core
XREF ib_ref vdd refg refg vdd 0 bandgap
XDAC d0 d1 d2 d3 d4 d5 d6 t0 t1 t2 t3 t4 vth ib_ref ib_dac vdd 0 thdac
XDISC cmpin vth hit ib_cmp vdd 0 discriminator
VPROBE cmpin out 0
CHIT hit 0 50f
