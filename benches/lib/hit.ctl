* ==================================================================================================
* hit.ctl: announces the hit for the measurements
* ==================================================================================================
* The measurements read the hit that IQ carries from this line ('hit Q C at T s').
.control
let hit_pp = @iq[pulse]
let hit_q = hit_pp[1] * 10e-9
let hit_t = hit_pp[2]
echo "hit $&hit_q C at $&hit_t s"
.endc
