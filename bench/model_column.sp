* heath-clamp model block: the drawn column from its enables and word line to Q
.param vdd=1.2
.csparam vhalf={vdd/2}
.csparam vquarter={vdd/4}
.include ../spice/column.spice
.include ../spice/bias.spice
.include ../build/xschem/bitcell.spice
.include ../build/xschem/precharge.spice
.include ../build/xschem/write_driver.spice
.include ../build/xschem/sense_stage.spice
.include ../build/xschem/sense_latch.spice
.option klu method=trap reltol=2e-4 noinit

* The column's enables, word lines and data are the waveforms that the
* control block drove into its loads in the front run, replayed as sources.
* model sources

VDD VDD 0 {vdd}
VCL VCL_SRC 0 {vdd-0.25}
RCL VCL_SRC VCLAMP 100

* The bias has a supply of its own: in the macro it is shared by sixteen
* columns, so its current is counted once, in the front run.
VBIAS VBIAS 0 {vdd}
IIBN VBIAS VBN 10u
xbias VBN VBP VBC VBWP VCLAMP 0 VBIAS VBIAS 0 bias

xcol BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_N PRE WDE DL SE SE_N SAE VCLAMP VBN VBP VBC Q VDD 0 column
VWL0 WL0 0 0
VWL1 WL1 0 0
VWL2 WL2 0 0
VWL3 WL3 0 0
VWL4 WL4 0 0
VWL5 WL5 0 0
VWL6 WL6 0 0
VWL7 WL7 0 0
VWL8 WL8 0 0
VWL9 WL9 0 0
VWL10 WL10 0 0
VWL11 WL11 0 0
VWL13 WL13 0 0

* Q drives a kit gate and 10 fF of wire
VLOAD VLOAD 0 {vdd}
XLOAD QL Q VLOAD 0 sg13g2_inv_1
CQ Q 0 10f

* words 12 and 14 hold ones and word 15 zeros, as in the access bench
.ic v(xcol.xcell12_q)=1.0 v(xcol.xcell12_qb)=0 v(xcol.xcell14_q)=1.0 v(xcol.xcell14_qb)=0
.ic v(xcol.xcell15_q)=0 v(xcol.xcell15_qb)=1.0

.control
set num_threads=1
save v(q) v(xcol.in) v(xcol.inb) v(sae) v(vdd) i(vdd) v(vcl_src) i(vcl) v(bl) v(blb) v(vclamp)
tran 10p 31n 0 0.2n

* The timed read from its clock edge at 21 ns: SAE, the latch decision
* (inputs apart by a quarter of the supply) and Q at half the supply, with the
* energy of the cycle.
let split = abs(v(xcol.in) - v(xcol.inb))
meas tran t_sae when v(sae)=$&vhalf rise=1 td=21n
let t_decision = 0
let t_q = 0
meas tran t_decision when split=$&vquarter rise=1 td=21n
meas tran t_q when v(q)=$&vhalf cross=1 td=21n
meas tran q_end find v(q) at=30.5n
let t_sae_decision_ns = (t_decision - t_sae)*1e9
let t_decision_q_ns = (t_q - t_decision)*1e9
let t_clk_q_ns = (t_q - 21n)*1e9
* A read that is wrong at the end of its cycle, or never crosses, is a
* misread, and bench/model.tcl then gives the model the whole cycle.
let q_wrong = (q_end gt vhalf) or (t_q lt 21n) or (t_decision lt 21n)
let power = -v(vdd)*i(vdd) - v(vcl_src)*i(vcl)
meas tran energy integ power from=21n to=31n
let e_column_pj = energy*1e12
let dev = 1000*abs(v(bl) - v(vclamp))
let devb = 1000*abs(v(blb) - v(vclamp))
meas tran exc max dev from=21n to=31n
meas tran excb max devb from=21n to=31n
print t_sae_decision_ns t_decision_q_ns t_clk_q_ns q_wrong e_column_pj exc excb
.endc
.end
