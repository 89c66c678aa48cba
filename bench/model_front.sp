* heath-clamp model block: control, row decoder and bias from CLK to the word line and SAE
.param vdd=1.2
.csparam vhalf={vdd/2}
.include ../spice/control.spice
.include ../spice/row_decoder.spice
.include ../spice/bias.spice
.include ../build/xschem/predecoder.spice
.include ../build/xschem/wl_driver.spice
.option klu method=trap reltol=2e-4

* Column pins as loads: bench/model.tcl adds, for each enable and word line,
* sixteen times the gate area and wiring that the column netlist hangs on it.
* model loads

VDD VDD 0 {vdd}
IIBN VDD VBN 10u
VCL VCL_SRC 0 {vdd-0.25}
RCL VCL_SRC VCLAMP 100

* The history of the access bench's slowest read at ss: a write of zeros
* into row 12, a read of row 14, then the read of row 15 that is timed, with
* edges at 1, 11 and 21 ns. Every pin is behind 1 kohm with 50 ps edges.
VCLK CLK_SRC 0 pwl(0 0 1n 0 1.05n {vdd} 6n {vdd} 6.05n 0 11n 0 11.05n {vdd} 16n {vdd} 16.05n 0
+ 21n 0 21.05n {vdd} 26n {vdd} 26.05n 0)
VA0 A0_SRC 0 pwl(0 0 12n 0 12.05n {vdd})
VA1 A1_SRC 0 pwl(0 0 2n 0 2.05n {vdd})
VWE WE_SRC 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)
VHIGH HIGH_SRC 0 {vdd}
RCLK CLK_SRC CLK 1k
RA0 A0_SRC A0 1k
RA1 A1_SRC A1 1k
RWE WE_SRC WE 1k
RD D 0 1k
RCS HIGH_SRC CS 1k
RA2 HIGH_SRC A2 1k
RA3 HIGH_SRC A3 1k

* control idle
.nodeset v(xcontrol.cyc)=0 v(xcontrol.cyc_buf)=0 v(xcontrol.cyc_n)={vdd}
.nodeset v(xcontrol.end_n)={vdd} v(xcontrol.start_n)={vdd} v(xcontrol.open)={vdd}
.nodeset v(xcontrol.tap0)=0 v(xcontrol.tap1)=0 v(xcontrol.tap2)=0 v(xcontrol.tap3)=0
.nodeset v(xcontrol.tap3b)=0 v(xcontrol.tap4)=0 v(pre_n)=0 v(se_n)={vdd} v(wde)=0

xcontrol CLK CS WE A0 A1 A2 A3 D D D D D D D D D D D D D D D D
+ AL0 AL1 AL2 AL3 DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 DL9 DL10 DL11 DL12 DL13 DL14 DL15
+ WLEN PRE_N PRE SE SE_N SAE SAE_N WDE RESTORE RESTORE_N VDD 0 control
xdecoder AL0 AL1 AL2 AL3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13
+ WL14 WL15 VBWP VBN VDD 0 row_decoder
xbias VBN VBP VBC VBWP VCLAMP RESTORE RESTORE_N VDD 0 bias

.control
set num_threads=1
save v(clk) v(se) v(se_n) v(pre_n) v(pre) v(sae) v(wde) v(wl12) v(wl14) v(wl15) v(dl15)
+ v(vdd) i(vdd) v(vcl_src) i(vcl)
tran 5p 31n 0 20p

* The timed read: its clock edge starts at 21 ns, where the access bench
* also takes a clock edge, then the word line and SAE at half the supply, and
* the energy of the cycle.
meas tran t_wl when v(wl15)=$&vhalf rise=1 td=21n
meas tran t_sae when v(sae)=$&vhalf rise=1 td=21n
let t_clk_wl_ns = (t_wl - 21n)*1e9
let t_clk_sae_ns = (t_sae - 21n)*1e9
let power = -v(vdd)*i(vdd) - v(vcl_src)*i(vcl)
meas tran energy integ power from=21n to=31n
let e_front_pj = energy*1e12
print t_clk_wl_ns t_clk_sae_ns e_front_pj

set wr_singlescale
set wr_vecnames
linearize v(clk) v(se) v(se_n) v(pre_n) v(pre) v(sae) v(wde) v(wl12) v(wl14) v(wl15) v(dl15)
wrdata front.txt v(clk) v(se) v(se_n) v(pre_n) v(pre) v(sae) v(wde) v(wl12) v(wl14) v(wl15) v(dl15)
.endc
.end
