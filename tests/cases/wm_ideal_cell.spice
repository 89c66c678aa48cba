* Steep ideal inverters switching at swa and swb, with access conductance g0*v(wl)
.subckt bitcell BL BLB WL VDD VSS
bqbint qbint 0 v = v(vdd)/2*(1 - tanh(2000*(v(q) - swa)))
rqb qbint qb 1k
bqint qint 0 v = v(vdd)/2*(1 - tanh(2000*(v(qb) - swb)))
rq qint q 1k
baccess q 0 i = -g0*v(wl)*(v(bl) - v(q))
baccessb qb 0 i = -g0*v(wl)*(v(blb) - v(qb))
.ends
