* Ideal tanh inverters, QB from Q switching at qa_sw and Q from QB switching at qb_sw
.subckt bitcell BL BLB WL VDD VSS
bqbint qbint 0 v = v(vdd)/2*(1 - tanh(gain*(v(q) - qa_sw)/v(vdd)*2))
rqb qbint qb 1k
bqint qint 0 v = v(vdd)/2*(1 - tanh(gain*(v(qb) - qb_sw)/v(vdd)*2))
rq qint q 1k
.ends
