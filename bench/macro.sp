* heath-clamp macro: checkerboard and complement into every word, each word read twice
.param vdd=1.2
.include ../spice/heath_clamp.spice
.include ../spice/control.spice
.include ../spice/row_decoder.spice
.include ../spice/column.spice
.include ../spice/bias.spice
.include ../build/xschem/bitcell.spice
.include ../build/xschem/precharge.spice
.include ../build/xschem/write_driver.spice
.include ../build/xschem/sense_stage.spice
.include ../build/xschem/sense_latch.spice
.include ../build/xschem/predecoder.spice
.include ../build/xschem/wl_driver.spice
.include ../build/bench/macro.spice

* Start from an operating point with the supplies up, so VBN and VCLAMP are
* settled before the first edge. The stimulus sets every cell by .ic.
VDD VDD 0 {vdd}
VCL VCL_SRC 0 {vdd-0.25}
RCL VCL_SRC VCLAMP 100
IIBN VDD IBN 10u

* control idle
.nodeset v(xmacro.xcontrol.cyc)=0 v(xmacro.xcontrol.cyc_buf)=0 v(xmacro.xcontrol.cyc_n)={vdd}
.nodeset v(xmacro.xcontrol.end_n)={vdd} v(xmacro.xcontrol.start_n)={vdd} v(xmacro.xcontrol.open)={vdd}
.nodeset v(xmacro.xcontrol.tap0)=0 v(xmacro.xcontrol.tap1)=0 v(xmacro.xcontrol.tap2)=0 v(xmacro.xcontrol.tap3)=0
.nodeset v(xmacro.xcontrol.tap3b)=0 v(xmacro.xcontrol.tap4)=0 v(xmacro.pre_n)=0 v(xmacro.se_n)={vdd} v(xmacro.wde)=0

* This line comes after the corner's header, so it replaces the gear and
* reltol=1e-4 of the configuration, which only the ramped power-up needed.
* Trap at 3e-4 read within 1.5 % of that energy in 56 % of the CPU time on a
* cut deck of one word, and leaves CI room for the model and flow benches.
.option klu method=trap reltol=3e-4 noinit

XMACRO CLK CS WE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ VCLAMP IBN VDD 0 heath_clamp

* each Q drives a kit gate and 10 fF of wire; the gates have a supply of their
* own, so their current is not the macro's
VLOAD VLOAD 0 {vdd}
XLOAD0 QL0 Q0 VLOAD 0 sg13g2_inv_1
XLOAD1 QL1 Q1 VLOAD 0 sg13g2_inv_1
XLOAD2 QL2 Q2 VLOAD 0 sg13g2_inv_1
XLOAD3 QL3 Q3 VLOAD 0 sg13g2_inv_1
XLOAD4 QL4 Q4 VLOAD 0 sg13g2_inv_1
XLOAD5 QL5 Q5 VLOAD 0 sg13g2_inv_1
XLOAD6 QL6 Q6 VLOAD 0 sg13g2_inv_1
XLOAD7 QL7 Q7 VLOAD 0 sg13g2_inv_1
XLOAD8 QL8 Q8 VLOAD 0 sg13g2_inv_1
XLOAD9 QL9 Q9 VLOAD 0 sg13g2_inv_1
XLOAD10 QL10 Q10 VLOAD 0 sg13g2_inv_1
XLOAD11 QL11 Q11 VLOAD 0 sg13g2_inv_1
XLOAD12 QL12 Q12 VLOAD 0 sg13g2_inv_1
XLOAD13 QL13 Q13 VLOAD 0 sg13g2_inv_1
XLOAD14 QL14 Q14 VLOAD 0 sg13g2_inv_1
XLOAD15 QL15 Q15 VLOAD 0 sg13g2_inv_1
CQ0 Q0 0 10f
CQ1 Q1 0 10f
CQ2 Q2 0 10f
CQ3 Q3 0 10f
CQ4 Q4 0 10f
CQ5 Q5 0 10f
CQ6 Q6 0 10f
CQ7 Q7 0 10f
CQ8 Q8 0 10f
CQ9 Q9 0 10f
CQ10 Q10 0 10f
CQ11 Q11 0 10f
CQ12 Q12 0 10f
CQ13 Q13 0 10f
CQ14 Q14 0 10f
CQ15 Q15 0 10f

.control
set num_threads=1
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(vdd) i(vdd) v(vcl_src) i(vcl) v(vclamp) v(ibn) v(clk)
tran 0.5n $&tstop 0 1n

* energy of a read: both supplies over the reads of the first pass
let power = -v(vdd)*i(vdd) - v(vcl_src)*i(vcl)
meas tran read_energy integ power from=$&read_from to=$&read_to
let read_energy_pj = read_energy/read_count*1e12
print read_energy_pj

* VCLAMP from the first cycle on, and the charge that each write of the first
* pass takes from the pin
meas tran vclamp_min_v min v(vclamp) from=$&tstart to=$&tstop
meas tran write_charge integ i(vcl) from=$&tstart to=$&write_to
let vclamp_charge_per_write_pc = -write_charge/write_count*1e12
print vclamp_charge_per_write_pc
meas tran vbn_at_first_read_v find v(ibn) at=$&read_from

set wr_singlescale
set wr_vecnames
linearize v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
wrdata macro_q.txt v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.endc
.end
