* Cutover-Bank cell, read and write butterfly curves at vlow
vdd vdd 0 {vlow}
vwl wl 0 {vlow}
vbl bl 0 {vlow}
vblb blb 0 {vlow}
xc bl blb wl vdd 0 cb_bitcell

* FORCING SOURCES
* Each storage node is forced through its own switch resistor; the idle one is opened with alter.
vq fq 0 0
vqb fqb 0 0
rq fq xc.q 1e12
rqb fqb xc.qb 1e12

.control
save v(xc.q) v(xc.qb) v(vdd)
op
let vl = v(vdd)
set vl = "$&vl"
set wr_singlescale

* READ
alter rq = 1m
dc vq 0 $vl 1m
wrdata read_q.txt v(xc.qb)
alter rq = 1e12
alter rqb = 1m
dc vqb 0 $vl 1m
wrdata read_qb.txt v(xc.q)
alter rqb = 1e12

* WRITE 0 INTO Q
alter vbl dc = 0
alter rq = 1m
dc vq 0 $vl 1m
wrdata write0_q.txt v(xc.qb)
alter rq = 1e12
alter rqb = 1m
dc vqb 0 $vl 1m
wrdata write0_qb.txt v(xc.q)
alter rqb = 1e12

* WRITE 1 INTO Q
alter vbl dc = $vl
alter vblb dc = 0
alter rq = 1m
dc vq 0 $vl 1m
wrdata write1_q.txt v(xc.qb)
alter rq = 1e12
alter rqb = 1m
dc vqb 0 $vl 1m
wrdata write1_qb.txt v(xc.q)
.endc
.end
