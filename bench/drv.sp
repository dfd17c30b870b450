* Cutover-Bank cell, hold butterflies from 0.855 V down to the retention floor
vdd vdd 0 0.855

* bitlines at the rail, wordline off
xc vdd vdd 0 vdd 0 cb_bitcell

* FORCING SOURCES
* The idle switch is 1e15 ohm where the snm bench uses 1e12. At ss_cold the cell leaks well under a
* picoampere near 0.1 V, and a 1e12 ohm pull to ground raised the DRV of some samples by 70 mV.
vq fq 0 0
vqb fqb 0 0
rq fq xc.q 1e15
rqb fqb xc.qb 1e15

.control
save v(xc.q) v(xc.qb)
set wr_singlescale

* RAIL STEPS
* The floor of 25 mV lies 30 mV under the lowest DRV seen over the five corners. The sweep step
* scales with the rail to keep 160 points in every curve.
set mv = 855
while $mv >= 25
  let rail = $mv / 1000
  let step = rail / 160
  set rail = "$&rail"
  set step = "$&step"
  alter vdd dc = $rail

  alter rq = 1m
  dc vq 0 $rail $step
  wrdata hold_{$mv}_q.txt v(xc.qb)
  alter rq = 1e15

  alter rqb = 1m
  dc vqb 0 $rail $step
  wrdata hold_{$mv}_qb.txt v(xc.q)
  alter rqb = 1e15

  let next = $mv - 10
  set mv = "$&next"
end
.endc
.end
