* ==================================================================================================
* channel.spice: the channel under test
* ==================================================================================================
XDUT csain out test_en test_in ibias vdd 0 gadrix
