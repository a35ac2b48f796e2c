* ==================================================================================================
* tester_idle.spice: the tester's pins at rest
* ==================================================================================================
* The tester's pins at rest: TEST_EN low and TEST_IN at 0 V, each through 50 ohm.
VTEN ten_src 0 0
RTEN ten_src test_en 50
VTIN tin_src 0 0
RTIN tin_src test_in 50
