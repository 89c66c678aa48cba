* heath-clamp input setup and hold times at the rising clock edge
.param vdd=1.2
.param setup_a=1n hold_a=1.5n setup_d=1n hold_d=1.5n
.include ../spice/control.spice
.include ../spice/row_decoder.spice
.include ../build/xschem/predecoder.spice
.include ../build/xschem/wl_driver.spice
.include ../spice/bias.spice
.csparam vhalf={vdd/2}

* With the VBP restore in the bias block, nodes that only leakage defines
* while it is off stalled the operating point at sf; a 1 Gohm shunt on every
* node (1 nA at 1 V) settles it, as in the loop bench.
.option rshunt=1e9

VDD VDD 0 {vdd}

* clock rising at 2 ns, a read of row 15
* A0 and D0 rise setup_x before the edge and must be captured high. A1 and D1
* fall hold_x after the edge and must be captured high. Times are between the
* 50 % points of the source edges, every pin behind 1 kohm with 50 ps edges.
VCLK CLK_S 0 pwl(0 0 {2n-25p} 0 {2n+25p} {vdd})
VCS CS_S 0 {vdd}
VWE WE_S 0 0
VA0 A0_S 0 pwl(0 0 {2n-setup_a-25p} 0 {2n-setup_a+25p} {vdd})
VA1 A1_S 0 pwl(0 {vdd} {2n+hold_a-25p} {vdd} {2n+hold_a+25p} 0)
VA23 A23_S 0 {vdd}
VD0 D0_S 0 pwl(0 0 {2n-setup_d-25p} 0 {2n-setup_d+25p} {vdd})
VD1 D1_S 0 pwl(0 {vdd} {2n+hold_d-25p} {vdd} {2n+hold_d+25p} 0)
VDX DX_S 0 0
RCLK CLK_S CLK 1k
RCS CS_S CS 1k
RWE WE_S WE 1k
RA0 A0_S A0 1k
RA1 A1_S A1 1k
RA2 A23_S A2 1k
RA3 A23_S A3 1k
RD0 D0_S D0 1k
RD1 D1_S D1 1k
RD2 DX_S D2 1k
RD3 DX_S D3 1k
RD4 DX_S D4 1k
RD5 DX_S D5 1k
RD6 DX_S D6 1k
RD7 DX_S D7 1k
RD8 DX_S D8 1k
RD9 DX_S D9 1k
RD10 DX_S D10 1k
RD11 DX_S D11 1k
RD12 DX_S D12 1k
RD13 DX_S D13 1k
RD14 DX_S D14 1k
RD15 DX_S D15 1k

XCONTROL CLK CS WE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ AL0 AL1 AL2 AL3
+ DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 DL9 DL10 DL11 DL12 DL13 DL14 DL15
+ WLEN PRE_N PRE SE SE_N SAE SAE_N WDE RESTORE RESTORE_N VDD 0 control
XDECODER AL0 AL1 AL2 AL3 WLEN
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VBWP VBN VDD 0 row_decoder

* word-line sources from the bias block, as in the macro
IVBN VDD VBN 10u
VCL VCL_SRC 0 {vdd-0.25}
RCL VCL_SRC VCLAMP 100
XBIAS VBN VBP VBC VBWP VCLAMP RESTORE RESTORE_N VDD 0 bias

* enable and word-line loads, as in the macro
CL_SE SE 0 230f
CL_SE_N SE_N 0 725f
CL_PRE_N PRE_N 0 253f
CL_PRE PRE 0 192f
CL_SAE SAE 0 133f
CL_SAE_N SAE_N 0 133f
CL_WDE WDE 0 64f
CL_WL15 WL15 0 30f
CL_DL0 DL0 0 12f
CL_DL1 DL1 0 12f

* The operating point does not converge from a blank guess with the control
* block in place, so its cycle state is given as idle.
.nodeset v(xcontrol.cyc)=0 v(xcontrol.cyc_buf)=0 v(xcontrol.cyc_n)={vdd} v(xcontrol.end_n)={vdd}
.nodeset v(xcontrol.start_n)={vdd} v(xcontrol.open)={vdd}
.nodeset v(xcontrol.tap0)=0 v(xcontrol.tap1)=0 v(xcontrol.tap2)=0 v(xcontrol.tap3)=0 v(xcontrol.tap3b)=0
.nodeset v(xcontrol.tap4)=0 v(pre_n)=0 v(se_n)={vdd} v(wde)=0

.control
set num_threads=1

* brackets: every pin captured at the safe end, none at the unsafe end
tran 5p 3.5n 0 20p
let safe = (v(al0)[length(v(al0))-1] gt vhalf) + (v(al1)[length(v(al1))-1] gt vhalf)
let safe = safe + (v(dl0)[length(v(dl0))-1] gt vhalf) + (v(dl1)[length(v(dl1))-1] gt vhalf)
set safe = "$&safe"
alterparam setup_a = -0.5n
alterparam hold_a = -0.5n
alterparam setup_d = -0.5n
alterparam hold_d = -0.5n
reset
tran 5p 3.5n 0 20p
let unsafe = (v(al0)[length(v(al0))-1] gt vhalf) + (v(al1)[length(v(al1))-1] gt vhalf)
let unsafe = unsafe + (v(dl0)[length(v(dl0))-1] gt vhalf) + (v(dl1)[length(v(dl1))-1] gt vhalf)
set unsafe = "$&unsafe"
if $safe ne 4
  echo Error: a pin was not captured with 1 ns setup and 1.5 ns hold
end
if $unsafe ne 0
  echo Error: a pin was captured with its edge 0.5 ns on the wrong side of the clock
end

* four bisections side by side, 8 steps each: 6 ps for setup (1.5 ns bracket),
* 8 ps for hold (2 ns bracket)
set low_sa = -0.5e-9
set high_sa = 1e-9
set low_ha = -0.5e-9
set high_ha = 1.5e-9
set low_sd = -0.5e-9
set high_sd = 1e-9
set low_hd = -0.5e-9
set high_hd = 1.5e-9
repeat 8
  let mid_sa = ($low_sa + $high_sa)/2
  let mid_ha = ($low_ha + $high_ha)/2
  let mid_sd = ($low_sd + $high_sd)/2
  let mid_hd = ($low_hd + $high_hd)/2
  set mid_sa = "$&mid_sa"
  set mid_ha = "$&mid_ha"
  set mid_sd = "$&mid_sd"
  set mid_hd = "$&mid_hd"
  alterparam setup_a = $mid_sa
  alterparam hold_a = $mid_ha
  alterparam setup_d = $mid_sd
  alterparam hold_d = $mid_hd
  reset
  tran 5p 3.5n 0 20p
  let last = length(v(al0)) - 1
  if v(al0)[last] gt vhalf
    set high_sa = $mid_sa
  else
    set low_sa = $mid_sa
  end
  if v(al1)[last] gt vhalf
    set high_ha = $mid_ha
  else
    set low_ha = $mid_ha
  end
  if v(dl0)[last] gt vhalf
    set high_sd = $mid_sd
  else
    set low_sd = $mid_sd
  end
  if v(dl1)[last] gt vhalf
    set high_hd = $mid_hd
  else
    set low_hd = $mid_hd
  end
end

* the safe end of each bracket
let setup_address_ns = $high_sa*1e9
let hold_address_ns = $high_ha*1e9
let setup_data_ns = $high_sd*1e9
let hold_data_ns = $high_hd*1e9
echo "setup_address_ns = $&setup_address_ns"
echo "hold_address_ns = $&hold_address_ns"
echo "setup_data_ns = $&setup_data_ns"
echo "hold_data_ns = $&hold_data_ns"
.endc
.end
