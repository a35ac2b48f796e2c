* ==================================================================================================
* tian.ctl: Tian's loop gain from two AC runs
* ==================================================================================================
* The deck sets prb_v, prb_i, prb_node and prb_file first. VPRB must sit in series with + on the
* network side and IPRB must drive the network side, so that T(0) > 0 for negative feedback.
.control
* voltage injection
alter $prb_v acmag = 1
alter $prb_i acmag = 0
ac dec 20 1 1g
set prb_p1 = $curplot
let prb_v1 = v($prb_node)
let prb_i1 = i($prb_v)
* current injection
alter $prb_v acmag = 0
alter $prb_i acmag = 1
ac dec 20 1 1g
let prb_v2 = v($prb_node)
let prb_i2 = i($prb_v)
* loop gain, written as frequency, tr, ti
let prb_t = -1 / (1 - 1 / (2 * ({$prb_p1}.prb_i1 * prb_v2 - {$prb_p1}.prb_v1 * prb_i2) + {$prb_p1}.prb_v1 + prb_i2))
let tr = real(prb_t)
let ti = imag(prb_t)
wrdata $prb_file tr ti
* both probes silent for the next loop
alter $prb_i acmag = 0
.endc
