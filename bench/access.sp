* heath-clamp access: far row and far column, from the disabled state and after a write or a read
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
.include ../build/bench/access.spice
.csparam vhalf={vdd/2}

* power-up from 0 V everywhere (uic), as in the macro bench, and 300 ns for
* VBN to settle before the first cycle
VDD VDD 0 pwl(0 0 10n {vdd})
VCL VCL_SRC 0 pwl(0 0 10n {vdd-0.25})
RCL VCL_SRC VCLAMP 100
IIBN VDD IBN pwl(0 0 10n 10u)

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
save v(clk) v(q15) v(vclamp) v(ibn) v(xmacro.xcol15.bl) v(xmacro.xcol15.blb) v(xmacro.se)
+ v(xmacro.wl14) v(xmacro.wl15) v(xmacro.sae)
tran 10p $&tstop 0 0.2n uic

* access, CLK at 50 % to the far Q at 50 %, reads 2 to 6
meas tran t_disabled trig v(clk) val=$&vhalf rise=1 td=$&tread2 targ v(q15) val=$&vhalf cross=1 td=$&tread2
meas tran t_after_read_1 trig v(clk) val=$&vhalf rise=1 td=$&tread3 targ v(q15) val=$&vhalf cross=1 td=$&tread3
meas tran t_after_write_0 trig v(clk) val=$&vhalf rise=1 td=$&tread4 targ v(q15) val=$&vhalf cross=1 td=$&tread4
meas tran t_after_write_1 trig v(clk) val=$&vhalf rise=1 td=$&tread5 targ v(q15) val=$&vhalf cross=1 td=$&tread5
meas tran t_after_read_0 trig v(clk) val=$&vhalf rise=1 td=$&tread6 targ v(q15) val=$&vhalf cross=1 td=$&tread6
compose access_times values $&t_disabled $&t_after_read_1 $&t_after_write_0 $&t_after_write_1 $&t_after_read_0
let t_access_ns = 1e9*vecmax(access_times)
print t_access_ns

* bitline excursion from the clamp level over every read cycle
let in_read = 0*time
let tend = tread1 + tperiod
let in_read = in_read + (time ge tread1)*(time lt tend)
let tend = tread2 + tperiod
let in_read = in_read + (time ge tread2)*(time lt tend)
let tend = tread3 + tperiod
let in_read = in_read + (time ge tread3)*(time lt tend)
let tend = tread4 + tperiod
let in_read = in_read + (time ge tread4)*(time lt tend)
let tend = tread5 + tperiod
let in_read = in_read + (time ge tread5)*(time lt tend)
let tend = tread6 + tperiod
let in_read = in_read + (time ge tread6)*(time lt tend)
let bl_dev = abs(v(xmacro.xcol15.bl) - v(vclamp))*in_read
let blb_dev = abs(v(xmacro.xcol15.blb) - v(vclamp))*in_read
let bl_side_excursion_mv = 1000*vecmax(bl_dev)
let blb_side_excursion_mv = 1000*vecmax(blb_dev)
compose excursions values $&bl_side_excursion_mv $&blb_side_excursion_mv
let bl_excursion_mv = vecmax(excursions)
print bl_excursion_mv bl_side_excursion_mv blb_side_excursion_mv

* where each read's worst excursion falls: its size, and its time after the
* clock edge that starts the read
let dev = 1000*(bl_dev + blb_dev + abs(bl_dev - blb_dev))/2
let tend = tread1 + tperiod
meas tran exc_read1_mv max dev from=$&tread1 to=$&tend
meas tran at_read1 max_at dev from=$&tread1 to=$&tend
let tend = tread2 + tperiod
meas tran exc_read2_mv max dev from=$&tread2 to=$&tend
meas tran at_read2 max_at dev from=$&tread2 to=$&tend
let tend = tread3 + tperiod
meas tran exc_read3_mv max dev from=$&tread3 to=$&tend
meas tran at_read3 max_at dev from=$&tread3 to=$&tend
let tend = tread4 + tperiod
meas tran exc_read4_mv max dev from=$&tread4 to=$&tend
meas tran at_read4 max_at dev from=$&tread4 to=$&tend
let tend = tread5 + tperiod
meas tran exc_read5_mv max dev from=$&tread5 to=$&tend
meas tran at_read5 max_at dev from=$&tread5 to=$&tend
let tend = tread6 + tperiod
meas tran exc_read6_mv max dev from=$&tread6 to=$&tend
meas tran at_read6 max_at dev from=$&tread6 to=$&tend
let exc_at_read1_ns = 1e9*(at_read1 - tread1)
let exc_at_read2_ns = 1e9*(at_read2 - tread2)
let exc_at_read3_ns = 1e9*(at_read3 - tread3)
let exc_at_read4_ns = 1e9*(at_read4 - tread4)
let exc_at_read5_ns = 1e9*(at_read5 - tread5)
let exc_at_read6_ns = 1e9*(at_read6 - tread6)
print exc_read1_mv exc_read2_mv exc_read3_mv exc_read4_mv exc_read5_mv exc_read6_mv
print exc_at_read1_ns exc_at_read2_ns exc_at_read3_ns exc_at_read4_ns exc_at_read5_ns exc_at_read6_ns

* bias deviation over the same cycles, from the idle value before the first read
meas tran vbn_idle find v(ibn) at=$&tstart
meas tran vclamp_idle find v(vclamp) at=$&tstart
let vbn_dev_mv = 1000*vecmax(abs(v(ibn) - vbn_idle)*in_read)
let vclamp_dev_mv = 1000*vecmax(abs(v(vclamp) - vclamp_idle)*in_read)
print vbn_dev_mv vclamp_dev_mv
.endc
.end
