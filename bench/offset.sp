* heath-clamp sense offset: a cell on BL against a searched current on BLB, timed by the control block
.param vdd=1.2
.include ../spice/control.spice
.include ../spice/row_decoder.spice
.include ../spice/bias.spice
.include ../build/xschem/bitcell.spice
.include ../build/xschem/precharge.spice
.include ../build/xschem/write_driver.spice
.include ../build/xschem/sense_stage.spice
.include ../build/xschem/sense_latch.spice
.include ../build/xschem/predecoder.spice
.include ../build/xschem/wl_driver.spice
.csparam vhalf={vdd/2}

* This line comes after the corner's header and replaces its gear and
* reltol=1e-4: at ss, -40 C, three mismatch samples tied at the same ratios in
* 61 % of the CPU time at reltol 2e-4, and again at 3e-4 in 90 % of that.
.option klu method=trap reltol=3e-4

VDD VDD 0 {vdd}
VCL VCL_SRC 0 {vdd-0.25}
RCL VCL_SRC VCLAMP 100
IIBN VDD IBN 10u
XBIAS IBN VBP VBC VBWP VCLAMP RESTORE RESTORE_N VDD 0 bias

* one read of word 15, CLK rising at 2 ns
VCLK CLK_SRC 0 pwl(0 0 2n 0 2.05n {vdd})
RCLK CLK_SRC CLK 1k
VCS CS_SRC 0 {vdd}
RCS CS_SRC CS 1k
VA A_SRC 0 {vdd}
RA0 A_SRC A0 1k
RA1 A_SRC A1 1k
RA2 A_SRC A2 1k
RA3 A_SRC A3 1k
RWE WE 0 1k
RD0 D0 0 1k
RD1 D1 0 1k
RD2 D2 0 1k
RD3 D3 0 1k
RD4 D4 0 1k
RD5 D5 0 1k
RD6 D6 0 1k
RD7 D7 0 1k
RD8 D8 0 1k
RD9 D9 0 1k
RD10 D10 0 1k
RD11 D11 0 1k
RD12 D12 0 1k
RD13 D13 0 1k
RD14 D14 0 1k
RD15 D15 0 1k

XCONTROL CLK CS WE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ AL0 AL1 AL2 AL3
+ DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 DL9 DL10 DL11 DL12 DL13 DL14 DL15
+ WLEN PRE_N PRE SE SE_N SAE SAE_N WDE RESTORE RESTORE_N VDD 0 control
XDECODER AL0 AL1 AL2 AL3 WLEN
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VBWP IBN VDD 0 row_decoder

* the measured column, with an ammeter between each bitline and its cells
XCELL0 BL_CELLS BLB_CELLS WL0 VDD 0 bitcell
XCELL1 BL_CELLS BLB_CELLS WL1 VDD 0 bitcell
XCELL2 BL_CELLS BLB_CELLS WL2 VDD 0 bitcell
XCELL3 BL_CELLS BLB_CELLS WL3 VDD 0 bitcell
XCELL4 BL_CELLS BLB_CELLS WL4 VDD 0 bitcell
XCELL5 BL_CELLS BLB_CELLS WL5 VDD 0 bitcell
XCELL6 BL_CELLS BLB_CELLS WL6 VDD 0 bitcell
XCELL7 BL_CELLS BLB_CELLS WL7 VDD 0 bitcell
XCELL8 BL_CELLS BLB_CELLS WL8 VDD 0 bitcell
XCELL9 BL_CELLS BLB_CELLS WL9 VDD 0 bitcell
XCELL10 BL_CELLS BLB_CELLS WL10 VDD 0 bitcell
XCELL11 BL_CELLS BLB_CELLS WL11 VDD 0 bitcell
XCELL12 BL_CELLS BLB_CELLS WL12 VDD 0 bitcell
XCELL13 BL_CELLS BLB_CELLS WL13 VDD 0 bitcell
XCELL14 BL_CELLS BLB_CELLS WL14 VDD 0 bitcell
XCELL15 BL_CELL15 BLB_CELLS WL15 VDD 0 bitcell
VMBL BL BL_CELLS 0
* the selected cell's own current, without the bitline's charging current
VMCELL BL_CELLS BL_CELL15 0
VMBLB BLB BLB_CELLS 0
XPRE BL BLB PRE_N PRE VCLAMP VDD precharge
XWD BL BLB DL15 WDE VDD 0 write_driver
XSENSE BL BLB BL BLB IN INB SE SE_N VCLAMP IBN VBP VBC VDD 0 sense_stage
XLATCH IN INB SAE Q VDD 0 sense_latch
VLOAD VLOAD 0 {vdd}
XQLOAD QL Q VLOAD 0 sg13g2_inv_1
CQ Q 0 10f

* The selected cell holds a 0, so it draws from BL. The searched current on BLB
* is a copy of that cell's own current, scaled by ratio, so both sides see the
* same word-line edge and the tie falls at ratio 1 in a perfect sense stage.
* The copy is taken at the cell, so it leaves out the current that charges the
* bitline. The other cells hold a 1, so their leakage also falls on BLB,
* against the cell.
.ic v(xcell15.q)=0 v(xcell15.qb)=1.0
.ic v(xcell0.q)=1.0 v(xcell0.qb)=0
.ic v(xcell1.q)=1.0 v(xcell1.qb)=0
.ic v(xcell2.q)=1.0 v(xcell2.qb)=0
.ic v(xcell3.q)=1.0 v(xcell3.qb)=0
.ic v(xcell4.q)=1.0 v(xcell4.qb)=0
.ic v(xcell5.q)=1.0 v(xcell5.qb)=0
.ic v(xcell6.q)=1.0 v(xcell6.qb)=0
.ic v(xcell7.q)=1.0 v(xcell7.qb)=0
.ic v(xcell8.q)=1.0 v(xcell8.qb)=0
.ic v(xcell9.q)=1.0 v(xcell9.qb)=0
.ic v(xcell10.q)=1.0 v(xcell10.qb)=0
.ic v(xcell11.q)=1.0 v(xcell11.qb)=0
.ic v(xcell12.q)=1.0 v(xcell12.qb)=0
.ic v(xcell13.q)=1.0 v(xcell13.qb)=0
.ic v(xcell14.q)=1.0 v(xcell14.qb)=0
VRATIO RATIO 0 0
BSEARCH BLB_CELLS 0 I=v(ratio)*i(VMCELL)

* The operating point does not converge from a blank guess with the control
* block in place, so its cycle state is given as idle.
.nodeset v(xcontrol.cyc)=0 v(xcontrol.cyc_buf)=0 v(xcontrol.cyc_n)={vdd} v(xcontrol.end_n)={vdd}
.nodeset v(xcontrol.start_n)={vdd} v(xcontrol.open)={vdd}
.nodeset v(xcontrol.tap0)=0 v(xcontrol.tap1)=0 v(xcontrol.tap2)=0 v(xcontrol.tap3)=0 v(xcontrol.tap3b)=0
.nodeset v(xcontrol.tap4)=0 v(pre_n)=0 v(se_n)={vdd} v(wde)=0

* wire estimates, as in the column
CBL_FAR BL_CELLS 0 6f
CBL_NEAR BL 0 6f
CBLB_FAR BLB_CELLS 0 6f
CBLB_NEAR BLB 0 6f
CIN IN 0 1f
CINB INB 0 1f

* gate and wire estimates of the other 15 columns on each line
CL_SE SE 0 215f
CL_SE_N SE_N 0 680f
CL_PRE_N PRE_N 0 235f
CL_PRE PRE 0 180f
CL_SAE SAE 0 125f
CL_WDE WDE 0 60f
CL_WL15 WL15 0 30f

.control
set num_threads=1

* the cell alone: its current at SAE, less the leakage of the idle column
tran 10p 6.5n 0 50p
meas tran t_sae when v(sae)=$&vhalf rise=1
meas tran i_idle find i(vmbl) at=1.9n
meas tran i_at_sae find i(vmbl) at=$&t_sae
let i_cell = i_at_sae - i_idle
let i_cell_ua = i_cell*1e6
print i_cell_ua
meas tran q_alone find v(q) at=6.4n

* R5: mirror drains beside the clamp level at SAE
meas tran md_at_sae find v(xsense.md) at=$&t_sae
meas tran mdb_at_sae find v(xsense.mdb) at=$&t_sae
meas tran vclamp_at_sae find v(vclamp) at=$&t_sae
compose mirror_drains values $&md_at_sae $&mdb_at_sae
let mirror_drain_dev_mv = 1000*vecmax(abs(mirror_drains - vclamp_at_sae))
print mirror_drain_dev_mv

* R17: the latch inputs are held until SAE; their difference just before it
* is printed (with the cell alone, the resets carry unequal currents)
let t_before_sae = t_sae - 20p
meas tran in_before_sae find v(in) at=$&t_before_sae
meas tran inb_before_sae find v(inb) at=$&t_before_sae
let latch_input_diff_mv = 1000*(in_before_sae - inb_before_sae)
print latch_input_diff_mv

* The cell must win against nothing, otherwise the search below has no bracket.
if q_alone > vhalf
  echo Error: the cell alone read as a 1, so the search has no bracket
end

* Bisection on the ratio that ties the latch, between 0.4 and 1.6, which holds
* offsets up to twice the limit; six halvings leave 1.9 % of the cell current.
* Shell variables carry the bracket, because every tran makes a new plot and
* vectors stay behind in the old one. The ratio is a source value, so alter
* sets it without a reset and its new parse of the netlist.
set low = 0.4
set high = 1.6
repeat 6
  let middle = ($low + $high)/2
  set middle = "$&middle"
  alter vratio dc = $middle
  tran 10p 6.5n 0 50p
  meas tran q_end find v(q) at=6.4n
  if q_end > vhalf
    set high = $middle
  else
    set low = $middle
  end
end
let offset_pct = 100*(($low + $high)/2 - 1)
print offset_pct
.endc
.end
