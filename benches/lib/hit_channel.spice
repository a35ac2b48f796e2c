* ==================================================================================================
* hit_channel.spice: gadrix_hit under test
* ==================================================================================================
XDUT csain out test_en test_in ibias d0 d1 d2 d3 d4 d5 d6 t0 t1 t2 t3 t4 hit vdd 0 gadrix_hit
CHIT hit 0 50f
