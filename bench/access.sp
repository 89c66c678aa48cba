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

* This line comes after the corner's header, so it replaces the gear and
* reltol=1e-4 of the configuration, which only the ramped power-up benches
* need. At tt over three temperatures trap at 2e-4 read the access time within
* 9 ps and the excursion within 0.4 mV of gear at 1e-4, in 48 % of the CPU time.
.option klu method=trap reltol=2e-4 noinit

* The run starts from an operating point with the supplies up: the cells from
* .ic in the stimulus, the control block idle.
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
save v(clk) v(q15) v(vclamp) v(ibn) v(xmacro.bl15) v(xmacro.blb15) v(xmacro.se) v(xmacro.se_n)
+ v(xmacro.pre_n) v(xmacro.wlen) v(xmacro.wl14) v(xmacro.wl15) v(xmacro.sae) v(xmacro.vbp)
+ v(xmacro.xcol15.xsense_fg) v(xmacro.xcol15.xsense_fgb)
tran 10p $&tstop 0 0.2n

let bl_dev = 1000*abs(v(xmacro.bl15) - v(vclamp))
let blb_dev = 1000*abs(v(xmacro.blb15) - v(vclamp))
let dev = (bl_dev + blb_dev + abs(bl_dev - blb_dev))/2
let v_low = 0.4*vhalf
let v_high = 1.6*vhalf
let wl_sel = (v(xmacro.wl14) + v(xmacro.wl15) + abs(v(xmacro.wl14) - v(xmacro.wl15)))/2

* Each read in turn: its data and access time within its own cycle, the worst
* excursion of either bitline over the cycle and at each edge, and where each
* parked feed gate stands against VBP as it was before the first read. The
* word-line edges are taken on the word line itself: the reads are of words
* 14 and 15, so wl_sel, the higher of the two, is the read row's line. A read
* whose Q is wrong at the end of its cycle, or never crosses in it, counts as
* a misread and takes the whole cycle as its access time.
meas tran vbp_idle find v(xmacro.vbp) at=$&tstart
let misreads = 0
let t_access_ns = 0
let bl_excursion_mv = 0
let k = 1
while k le nreads
  let t0 = tread$&k
  let t1 = t0 + tperiod
  let t_strobe = t1 - 0.5n
  let expect = qexpect$&k
  meas tran q_end find v(q15) at=$&t_strobe
  let wrong = abs(q_end/vhalf/2 - expect) gt 0.5
  let t_q = 0
  meas tran t_q when v(q15)=$&vhalf cross=1 td=$&t0
  let t_read = 0
  if k ge 2
    let t_read = 1e9*(t_q - t0)
    if wrong or t_q lt t0 or t_q gt t1
      let t_read = 1e9*tperiod
    end
    if t_read gt t_access_ns
      let t_access_ns = t_read
    end
  end
  let misreads = misreads + wrong

  meas tran t_se when v(xmacro.se)=$&vhalf rise=1 td=$&t0
  meas tran t_se_n when v(xmacro.se_n)=$&vhalf fall=1 td=$&t0
  meas tran t_release when v(xmacro.pre_n)=$&vhalf rise=1 td=$&t0
  meas tran t_wl when wl_sel=$&vhalf rise=1 td=$&t0
  meas tran t_sae when v(xmacro.sae)=$&vhalf rise=1 td=$&t0
  meas tran t_hold when v(xmacro.pre_n)=$&vhalf fall=1 td=$&t_release
  meas tran t_wl_fall when wl_sel=$&vhalf fall=1 td=$&t_wl
  meas tran t_se_fall when v(xmacro.se)=$&vhalf fall=1 td=$&t_se
  meas tran t_wl_start when wl_sel=$&v_low rise=1 td=$&t0
  meas tran t_wl_end when wl_sel=$&v_high fall=1 td=$&t_wl
  let e1 = t_release - 0.05n
  let e2 = t_wl_start
  let e3 = t_hold
  let e4 = t_wl_end
  let e5 = t_se_fall - 0.1n
  * The word line falls after the precharge holds the lines and before SE
  * falls; where either order is broken, a window is empty and its measure
  * reads 0, which voids the run.
  meas tran exc_cycle max dev from=$&t0 to=$&t1
  meas tran exc_se max dev from=$&t0 to=$&e1
  meas tran exc_release max dev from=$&e1 to=$&e2
  meas tran exc_wl_rise max dev from=$&e2 to=$&e3
  meas tran exc_hold max dev from=$&e3 to=$&e4
  meas tran exc_wl_fall max dev from=$&e4 to=$&e5
  meas tran exc_se_fall max dev from=$&e5 to=$&t1
  if exc_cycle gt bl_excursion_mv
    let bl_excursion_mv = exc_cycle
  end

  * Parked gates just before SE_N against VBP before the first read: what a
  * write or an earlier read leaves on them. Then the move of each gate from
  * there until the precharge releases the lines: with the lines held, each
  * amplifier drives its gate toward its own balanced output level rather
  * than the bleed point. The names are those of the flat extracted column.
  let t_park = t_se_n - 0.05n
  meas tran fg_park find v(xmacro.xcol15.xsense_fg) at=$&t_park
  meas tran fgb_park find v(xmacro.xcol15.xsense_fgb) at=$&t_park
  meas tran fg_settled find v(xmacro.xcol15.xsense_fg) at=$&e1
  meas tran fgb_settled find v(xmacro.xcol15.xsense_fgb) at=$&e1
  let p_bl = 1000*abs(fg_park - vbp_idle)
  let p_blb = 1000*abs(fgb_park - vbp_idle)
  let park_error_mv = (p_bl + p_blb + abs(p_bl - p_blb))/2
  let m_bl = 1000*abs(fg_settled - fg_park)
  let m_blb = 1000*abs(fgb_settled - fgb_park)
  let loop_move_mv = (m_bl + m_blb + abs(m_bl - m_blb))/2

  echo "read $&k: q_end $&q_end expected $&expect, access $&t_read ns, excursion $&exc_cycle mV; at SE $&exc_se, release $&exc_release, word-line rise $&exc_wl_rise, hold $&exc_hold, word-line fall $&exc_wl_fall, SE fall $&exc_se_fall; parked gates off VBP by $&park_error_mv mV, moved $&loop_move_mv mV by the loops before the release"
  let k = k + 1
end
print misreads t_access_ns bl_excursion_mv

* bias deviation over the reads, from the idle value before the first read
let in_read = 0*time
let k = 1
while k le nreads
  let t0 = tread$&k
  let t1 = t0 + tperiod
  let in_read = in_read + (time ge t0)*(time lt t1)
  let k = k + 1
end
meas tran vbn_idle find v(ibn) at=$&tstart
meas tran vclamp_idle find v(vclamp) at=$&tstart
let vbn_dev_mv = 1000*vecmax(abs(v(ibn) - vbn_idle)*in_read)
let vclamp_dev_mv = 1000*vecmax(abs(v(vclamp) - vclamp_idle)*in_read)
print vbn_dev_mv vclamp_dev_mv
.endc
.end
