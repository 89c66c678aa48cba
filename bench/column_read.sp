* heath-clamp column: one column read on its own, with the control block and decoder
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
.include ../build/bench/column.spice
.csparam vhalf={vdd/2}

* The operating point of the extracted column at ss stalls on sense nodes that
* only leakage defines while SE is low; a 1 Tohm shunt on every node settles it.
.option rshunt=1e12

VDD VDD 0 {vdd}
VCL VCL_SRC 0 {vdd-0.25}
RCL VCL_SRC VCLAMP 100
IIBN VDD IBN 10u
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

* gate and wire estimates of the other 15 columns on each line
CL_SE SE 0 215f
CL_SE_N SE_N 0 680f
CL_PRE_N PRE_N 0 235f
CL_PRE PRE 0 180f
CL_SAE SAE 0 125f
CL_WDE WDE 0 60f
CL_VBP VBP 0 800f
CL_WL13 WL13 0 30f
CL_WL14 WL14 0 30f
CL_WL15 WL15 0 30f

* Start with the supplies up: the control block idle and the three cells that
* the schedule uses in a known state, the opposite of what it writes first.
.nodeset v(xcontrol.cyc)=0 v(xcontrol.cyc_buf)=0 v(xcontrol.cyc_n)={vdd} v(xcontrol.end_n)={vdd}
.nodeset v(xcontrol.start_n)={vdd} v(xcontrol.open)={vdd}
.nodeset v(xcontrol.tap0)=0 v(xcontrol.tap1)=0 v(xcontrol.tap2)=0 v(xcontrol.tap3)=0 v(xcontrol.tap3b)=0
.nodeset v(xcontrol.tap4)=0 v(pre_n)=0 v(se_n)={vdd} v(wde)=0
.ic v(xcol.xcell15.q)=1.0 v(xcol.xcell15.qb)=0 v(xcol.xcell14.q)=0 v(xcol.xcell14.qb)=1.0
.ic v(xcol.xcell13.q)=1.0 v(xcol.xcell13.qb)=0

.control
set num_threads=1
save v(clk) v(q) v(vclamp) v(bl) v(blb) v(se) v(pre_n) v(sae) v(wl13) v(wl14) v(wl15)
tran 10p $&tstop 0 0.1n

* data of each read against the written word, and the worst excursion of
* either bitline from the clamp level over its cycle
let dev = 1000*(abs(v(bl) - v(vclamp)) + abs(v(blb) - v(vclamp)) + abs(abs(v(bl) - v(vclamp)) - abs(v(blb) - v(vclamp))))/2
* the higher and the lower of the two lines against the clamp level
let dev_bl = 1000*(v(bl) - v(vclamp))
let dev_blb = 1000*(v(blb) - v(vclamp))
let dev_high = (dev_bl + dev_blb + abs(dev_bl - dev_blb))/2
let dev_low = (dev_bl + dev_blb - abs(dev_bl - dev_blb))/2
let wl_sel = v(wl13) + v(wl14) + v(wl15)
let bits_correct = 0
let bl_excursion_mv = 0
let k = 1
while k le nreads
  let t0 = tread$&k
  let t1 = t0 + tperiod
  let t_strobe = t1 - 0.5n
  let expect = qexpect$&k
  meas tran q_end find v(q) at=$&t_strobe
  let right = abs(q_end/vhalf/2 - expect) lt 0.5
  let bits_correct = bits_correct + right
  meas tran exc_cycle max dev from=$&t0 to=$&t1
  if exc_cycle gt bl_excursion_mv
    let bl_excursion_mv = exc_cycle
  end

  * windows of the read, each edge at 50 %: CLK to SE, SE to the release,
  * release to the word line, word line to SAE, SAE to the precharge closing,
  * closing to SE falling, SE falling to the end of the cycle
  meas tran t_se when v(se)=$&vhalf rise=1 td=$&t0
  meas tran t_release when v(pre_n)=$&vhalf rise=1 td=$&t0
  meas tran t_wl when wl_sel=$&vhalf rise=1 td=$&t0
  meas tran t_sae when v(sae)=$&vhalf rise=1 td=$&t0
  meas tran t_hold when v(pre_n)=$&vhalf fall=1 td=$&t_release
  meas tran t_se_fall when v(se)=$&vhalf fall=1 td=$&t_se
  let edge1 = t0
  let edge2 = t_se
  let edge3 = t_release
  let edge4 = t_wl
  let edge5 = t_sae
  let edge6 = t_hold
  let edge7 = t_se_fall
  let edge8 = t1
  let ns_se = 1e9*(t_se - t0)
  let ns_release = 1e9*(t_release - t0)
  let ns_wl = 1e9*(t_wl - t0)
  let ns_sae = 1e9*(t_sae - t0)
  let ns_hold = 1e9*(t_hold - t0)
  let ns_se_fall = 1e9*(t_se_fall - t0)
  echo "read $&k edges from CLK, ns: SE $&ns_se, release $&ns_release, word line $&ns_wl, SAE $&ns_sae, hold $&ns_hold, SE fall $&ns_se_fall"
  let w = 1
  while w le 7
    let wn = w + 1
    let w_from = edge$&w
    let w_to = edge$&wn
    * an edge out of order leaves its window 10 ps long, so it still reads
    if w_to lt w_from + 10p
      let w_to = w_from + 10p
    end
    meas tran win_high max dev_high from=$&w_from to=$&w_to
    meas tran win_low min dev_low from=$&w_from to=$&w_to
    echo "read $&k window W$&w: $&win_low to $&win_high mV"
    let w = w + 1
  end
  echo "read $&k: q_end $&q_end expected $&expect, excursion $&exc_cycle mV"
  let k = k + 1
end
print bits_correct bl_excursion_mv
.endc
.end
