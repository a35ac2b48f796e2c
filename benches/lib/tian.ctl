* ==================================================================================================
* tian.ctl: Tian's loop gain from two AC runs
* ==================================================================================================
* Tian's loop gain from two AC runs, for a loop opened by VPRB (in series, + on the network side) and
* IPRB (into the network side): T(0) > 0 for negative feedback. Needs VPRB, IPRB and the net named by
* the variable prb_node; writes the file named by the variable prb_file (frequency, tr, ti), and
* leaves both probes silent.
.control
alter $prb_v acmag = 1
alter $prb_i acmag = 0
ac dec 20 1 1g
set prb_p1 = $curplot
let prb_v1 = v($prb_node)
let prb_i1 = i($prb_v)
alter $prb_v acmag = 0
alter $prb_i acmag = 1
ac dec 20 1 1g
let prb_v2 = v($prb_node)
let prb_i2 = i($prb_v)
let prb_t = -1 / (1 - 1 / (2 * ({$prb_p1}.prb_i1 * prb_v2 - {$prb_p1}.prb_v1 * prb_i2) + {$prb_p1}.prb_v1 + prb_i2))
let tr = real(prb_t)
let ti = imag(prb_t)
wrdata $prb_file tr ti
* leave both probes silent for the next loop's runs
alter $prb_i acmag = 0
.endc
