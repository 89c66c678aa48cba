* heath-clamp standby: the whole macro idle with CS low and IBN off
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
.include ../build/bench/standby.spice

* IBN is off in standby, so only the diode holds VBN
VDD VDD 0 {vdd}
VCL VCL_SRC 0 {vdd-0.25}
RCL VCL_SRC VCLAMP 100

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
save v(vdd) i(vdd) v(vcl_src) i(vcl) v(ibn)
* uic: at ff the operating point of the whole macro with IBN off was still in
* gmin stepping after 30 minutes. The cells start from their .ic and every
* other node from 0 V with the supplies up, and the run averages its second
* half.
tran 0.1n $&tstop 0 1n uic
let supply = -i(vdd) - i(vcl)
let settle = tstop/2
meas tran standby_current avg supply from=$&settle to=$&tstop
let leakage_ua = standby_current*1e6
meas tran vbn_standby_v find v(ibn) at=$&tstop
print leakage_ua
.endc
.end
