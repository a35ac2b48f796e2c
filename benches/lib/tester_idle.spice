* ==================================================================================================
* tester_idle.spice: the tester's pins at rest
* ==================================================================================================
VTEN ten_src 0 0
RTEN ten_src test_en 50
VTIN tin_src 0 0
RTIN tin_src test_in 50
