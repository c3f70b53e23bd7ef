* avalanche.sp  M - 1 of one npn13G2 against Vcb, emitter current forced

Ie   e 0 dc 1m
Vb   b 0 0
Vc   c 0 0.3
XQ1  c b e 0 npn13G2 Nx=1

.control
dc vc 0.3 3.5 0.01
let ib = -i(vb)
let ic = -i(vc)
let ib_low = ib[0]
let ic_low = ic[0]
let m_minus_one = (ib_low - ib) / ic_low
meas dc vcb_bound_v when m_minus_one=0.1
.endc
.end
