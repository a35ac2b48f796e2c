* The channel under test. benches/run.py seeds its operating point with the settled state of the
* same circuit at the same corner and sample (.nodeset).
XDUT csain out test_en test_in ibias vdd 0 gadrix
