* heath-clamp return from standby: the drawn column, control block, decoder and bias after IBN was off
.param vdd=1.2
.include ../spice/control.spice
.include ../spice/row_decoder.spice
.include ../spice/bias.spice
.include ../spice/column.spice
.include ../build/xschem/bitcell.spice
.include ../build/xschem/precharge.spice
.include ../build/xschem/write_driver.spice
.include ../build/xschem/sense_stage.spice
.include ../build/xschem/sense_latch.spice
.include ../build/xschem/predecoder.spice
.include ../build/xschem/wl_driver.spice
.include ../build/bench/wake.spice
.csparam vhalf={vdd/2}

* With IBN off the bias nodes float as well as the sense nodes that only
* leakage defines while SE is low, and the operating point at sf failed with a
* 1 Tohm shunt on every node; a 1 Gohm shunt (1 nA at 1 V) settles it.
* Steps may grow to 1 ns through the idle microsecond, where only the bias
* moves. Over the cycles VSTEP, on a node of its own, puts a source corner
* every 0.1 ns from 4 ns before the first edge, and ngspice takes a time point
* at each, so the cycles run at the one-column read's 0.1 ns step limit or
* finer. With a 0.5 ns limit and no such corners, trap stopped with 'timestep
* too small' on CLK in the fourth cycle at tt.
.option rshunt=1e9
VSTEP STEP 0 pulse(0 1 {t_first_edge-4n} 0.1n 0.1n 0.1n 0.4n)
RSTEP STEP 0 1k

VDD VDD 0 {vdd}
VCL VCL_SRC 0 {vdd-0.25}
RCL VCL_SRC VCLAMP 100
* IBN is off until 10 ns, so the operating point is the bias block's own with
* no reference current (at tt VBN 0 V, VBP 0.99 V, VBWP 0.90 V, the tail and
* bleed drains 0 V), as a long standby leaves it; then 10 uA return with a
* 50 ps edge
IIBN VDD IBN pwl(0 0 10n 0 10.05n 10u)
XBIAS IBN VBP VBC VBWP VCLAMP RESTORE RESTORE_N VDD 0 bias

XCONTROL CLK CS WE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ AL0 AL1 AL2 AL3
+ DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 DL9 DL10 DL11 DL12 DL13 DL14 DL15
+ WLEN PRE_N PRE SE SE_N SAE SAE_N WDE RESTORE RESTORE_N VDD 0 control
XDECODER AL0 AL1 AL2 AL3 WLEN
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VBWP IBN VDD 0 row_decoder

* the drawn column, its Q on a kit gate and 10 fF of wire
XCOL BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PRE_N PRE WDE DL15 SE SE_N SAE VCLAMP IBN VBP VBC Q VDD 0 column
VLOAD VLOAD 0 {vdd}
XQLOAD QL Q VLOAD 0 sg13g2_inv_1
CQ Q 0 10f

* gate and wire estimates of the other 15 columns on each line, as in the
* one-column read; VBN also carries their tails and bleeds, which are what
* its 10 uA must charge, so they are drawn as devices: two 12/1 tails and two
* 8/2 bleeds a column, drains at VSS as an idle column leaves them
CL_SE SE 0 215f
CL_SE_N SE_N 0 680f
CL_PRE_N PRE_N 0 235f
CL_PRE PRE 0 180f
CL_SAE SAE 0 125f
CL_WDE WDE 0 60f
CL_VBP VBP 0 800f
CL_VBC VBC 0 300f
CL_WL13 WL13 0 30f
CL_WL14 WL14 0 30f
CL_WL15 WL15 0 30f
XL_TAILS 0 IBN 0 0 sg13_lv_nmos w=12u l=1u ng=1 m=30
XL_BLEEDS 0 IBN 0 0 sg13_lv_nmos w=8u l=2u ng=1 m=30

* The control block starts idle and the three cells that the schedule uses in
* a known state: word 15 holds a one, words 14 and 13 the opposite of what the
* schedule writes into them.
.nodeset v(xcontrol.cyc)=0 v(xcontrol.cyc_buf)=0 v(xcontrol.cyc_n)={vdd} v(xcontrol.end_n)={vdd}
.nodeset v(xcontrol.start_n)={vdd} v(xcontrol.open)={vdd}
.nodeset v(xcontrol.tap0)=0 v(xcontrol.tap1)=0 v(xcontrol.tap2)=0 v(xcontrol.tap3)=0 v(xcontrol.tap3b)=0
.nodeset v(xcontrol.tap4)=0 v(pre_n)=0 v(se_n)={vdd} v(wde)=0
.ic v(xcol.xcell15.q)=1.0 v(xcol.xcell15.qb)=0 v(xcol.xcell14.q)=1.0 v(xcol.xcell14.qb)=0
.ic v(xcol.xcell13.q)=0 v(xcol.xcell13.qb)=1.0

.control
set num_threads=1
save v(clk) v(q) v(ibn) v(vbp) v(vbc) v(vbwp) v(wl13) v(wl14) v(wl15) v(wde)
tran 10p $&tstop 0 1n

* bias at the edges of the read and the two writes, the word line's peak in
* the first write, and the data of each read
let k = 1
while k le 3
  let t_edge = tstart + (k - 1)*tperiod
  meas tran vbn_at find v(ibn) at=$&t_edge
  meas tran vbwp_at find v(vbwp) at=$&t_edge
  meas tran vbp_at find v(vbp) at=$&t_edge
  echo "edge $&k at $&t_edge s: VBN $&vbn_at V, VBWP $&vbwp_at V, VBP $&vbp_at V"
  let k = k + 1
end
let t0 = tstart + tperiod
let t1 = t0 + tperiod
meas tran wl_first_write_v max v(wl14) from=$&t0 to=$&t1
let bits_correct = 0
let k = 1
while k le nreads
  let t_strobe = tread$&k + tperiod - 0.5n
  let expect = qexpect$&k
  * a read that the run never reached counts as wrong
  let q_end = -1
  meas tran q_end find v(q) at=$&t_strobe
  let right = abs(q_end/vhalf/2 - expect) lt 0.5
  let bits_correct = bits_correct + right
  echo "read $&k: q_end $&q_end expected $&expect"
  let k = k + 1
end
print bits_correct wl_first_write_v
.endc
.end
