* heath-clamp read waveform: word 15 read after a write of the opposite data into word 13
.param vdd=1.2
.include ../../spice/heath_clamp.spice
.include ../../spice/control.spice
.include ../../spice/row_decoder.spice
.include ../../spice/column.spice
.include ../../spice/bias.spice
.include ../../build/xschem/bitcell.spice
.include ../../build/xschem/precharge.spice
.include ../../build/xschem/write_driver.spice
.include ../../build/xschem/sense_stage.spice
.include ../../build/xschem/sense_latch.spice
.include ../../build/xschem/predecoder.spice
.include ../../build/xschem/wl_driver.spice
.include ../../build/bench/access.spice
.csparam vhalf={vdd/2}

* access bench settings: trap at 2e-4 with KLU, from an operating point
.option klu method=trap reltol=2e-4 noinit

VDD VDD 0 {vdd}
VCL VCL_SRC 0 {vdd-0.25}
RCL VCL_SRC VCLAMP 100
IIBN VDD IBN 10u
.nodeset v(xmacro.xcontrol.cyc)=0 v(xmacro.xcontrol.cyc_buf)=0 v(xmacro.xcontrol.cyc_n)={vdd}
.nodeset v(xmacro.xcontrol.end_n)={vdd} v(xmacro.xcontrol.start_n)={vdd} v(xmacro.xcontrol.open)={vdd}
.nodeset v(xmacro.xcontrol.tap0)=0 v(xmacro.xcontrol.tap1)=0 v(xmacro.xcontrol.tap2)=0 v(xmacro.xcontrol.tap3)=0
.nodeset v(xmacro.xcontrol.tap3b)=0 v(xmacro.xcontrol.tap4)=0 v(xmacro.pre_n)=0 v(xmacro.se_n)={vdd} v(xmacro.wde)=0

XMACRO CLK CS WE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ VCLAMP IBN VDD 0 heath_clamp

* output loads as in the access bench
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

* The access schedule's fourth read (word 15, zeros) follows a write of ones
* into word 13, so the run stops at the end of that read's cycle. IN and INB
* are the latch inputs of the flat extracted column.
let t0 = tread4
let t1 = t0 + tperiod
let expect = qexpect4
save v(clk) v(xmacro.wl15) v(xmacro.bl15) v(xmacro.blb15) v(vclamp)
+ v(xmacro.xcol15.in) v(xmacro.xcol15.inb) v(q15)
tran 10p $&t1 0 0.2n

* data, access time and excursion of that read
let read_edge_ns = 1e9*t0
let t_strobe = t1 - 0.5n
meas tran q_end find v(q15) at=$&t_strobe
if abs(q_end/vhalf/2 - expect) gt 0.5
  echo "error: Q15 reads $&q_end V at the strobe, expected $&expect"
  quit 1
end
let t_q = 0
meas tran t_q when v(q15)=$&vhalf cross=1 td=$&t0
if t_q le t0
  echo "error: Q15 never crosses half supply in the read cycle"
  quit 1
end
let t_access_ns = 1e9*(t_q - t0)
let bl_dev = 1000*abs(v(xmacro.bl15) - v(vclamp))
let blb_dev = 1000*abs(v(xmacro.blb15) - v(vclamp))
let dev = (bl_dev + blb_dev + abs(bl_dev - blb_dev))/2
meas tran bl_excursion_mv max dev from=$&t0 to=$&t1
print read_edge_ns t_access_ns bl_excursion_mv

set wr_singlescale
set wr_vecnames
wrdata read_wave.txt v(clk) v(xmacro.wl15) v(xmacro.bl15) v(xmacro.blb15) v(vclamp)
+ v(xmacro.xcol15.in) v(xmacro.xcol15.inb) v(q15)
.endc
.end
