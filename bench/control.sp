heath-clamp control and row decoder timing
.param vdd=1.2
.csparam vhalf={vdd/2}
.include ../spice/control.spice
.include ../spice/row_decoder.spice
.include ../build/xschem/predecoder.spice
.include ../build/xschem/wl_driver.spice
.include ../spice/bias.spice
* KLU and a 50 ps step limit: at tt the row figures and the enable times
* matched those of gear alone with a 20 ps limit within 0.2 ps, in 83 % of
* the CPU time (136 s against 165 s, signoff sim runs side by side)
.option method=gear reltol=1e-4 klu

* loads
.subckt enable_load IN VSS
x1 VSS IN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
x2 VSS IN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
x3 VSS IN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
x4 VSS IN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
x5 VSS IN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
x6 VSS IN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
x7 VSS IN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
x8 VSS IN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
x9 VSS IN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
x10 VSS IN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
x11 VSS IN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
x12 VSS IN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
x13 VSS IN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
x14 VSS IN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
x15 VSS IN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
x16 VSS IN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
cwire IN VSS 25f
.ends

.subckt data_load IN VSS
x1 VSS IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
x2 VSS IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
cwire IN VSS 10f
.ends

* 16 bitcells, two access gates each
.subckt word_load IN VSS
x1 VSS IN VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
x2 VSS IN VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
x3 VSS IN VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
x4 VSS IN VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
x5 VSS IN VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
x6 VSS IN VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
x7 VSS IN VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
x8 VSS IN VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
x9 VSS IN VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
x10 VSS IN VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
x11 VSS IN VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
x12 VSS IN VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
x13 VSS IN VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
x14 VSS IN VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
x15 VSS IN VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
x16 VSS IN VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
x17 VSS IN VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
x18 VSS IN VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
x19 VSS IN VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
x20 VSS IN VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
x21 VSS IN VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
x22 VSS IN VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
x23 VSS IN VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
x24 VSS IN VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
x25 VSS IN VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
x26 VSS IN VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
x27 VSS IN VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
x28 VSS IN VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
x29 VSS IN VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
x30 VSS IN VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
x31 VSS IN VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
x32 VSS IN VSS VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
cwire IN VSS 12f
.ends

* supply, ramped from zero so the cycle state must clear itself
vdd VDD 0 PWL(0 0 1n {vdd})
vss VSS 0 0

* inputs, 50 ps edges behind 1 kohm
* Cycles at 10, 20, 30, 40, 50 and 60 ns: read row 5, write row 10, read row 6,
* deselected (row 9, WE high), read row 15 with CLK high for 2 ns and the
* address moved to row 0 while that word line is still up, read row 0.
vclk CLK_S 0 PWL(0 0 10n 0 10.05n {vdd} 15n {vdd} 15.05n 0 20n 0 20.05n {vdd} 25n {vdd} 25.05n 0
+ 30n 0 30.05n {vdd} 35n {vdd} 35.05n 0 40n 0 40.05n {vdd} 45n {vdd} 45.05n 0
+ 50n 0 50.05n {vdd} 52n {vdd} 52.05n 0 60n 0 60.05n {vdd} 65n {vdd} 65.05n 0)
vcs CS_S 0 PWL(0 0 7n 0 7.05n {vdd} 37n {vdd} 37.05n 0 47n 0 47.05n {vdd})
vwe WE_S 0 PWL(0 0 17n 0 17.05n {vdd} 27n {vdd} 27.05n 0 37n 0 37.05n {vdd} 47n {vdd} 47.05n 0)
va0 A0_S 0 PWL(0 0 7n 0 7.05n {vdd} 17n {vdd} 17.05n 0 37n 0 37.05n {vdd} 52.2n {vdd} 52.25n 0)
va1 A1_S 0 PWL(0 0 17n 0 17.05n {vdd} 37n {vdd} 37.05n 0 47n 0 47.05n {vdd} 52.2n {vdd} 52.25n 0)
va2 A2_S 0 PWL(0 0 7n 0 7.05n {vdd} 17n {vdd} 17.05n 0 27n 0 27.05n {vdd} 37n {vdd} 37.05n 0
+ 47n 0 47.05n {vdd} 52.2n {vdd} 52.25n 0)
va3 A3_S 0 PWL(0 0 17n 0 17.05n {vdd} 27n {vdd} 27.05n 0 37n 0 37.05n {vdd} 52.2n {vdd} 52.25n 0)
rclk CLK_S CLK 1k
rcs CS_S CS 1k
rwe WE_S WE 1k
ra0 A0_S A0 1k
ra1 A1_S A1 1k
ra2 A2_S A2 1k
ra3 A3_S A3 1k

* write data 0xAAAA for the write, its complement afterwards
vodd DODD_S 0 PWL(0 0 17n 0 17.05n {vdd} 27n {vdd} 27.05n 0)
veven DEVEN_S 0 PWL(0 0 27n 0 27.05n {vdd})
rd0 DEVEN_S D0 1k
rd1 DODD_S D1 1k
rd2 DEVEN_S D2 1k
rd3 DODD_S D3 1k
rd4 DEVEN_S D4 1k
rd5 DODD_S D5 1k
rd6 DEVEN_S D6 1k
rd7 DODD_S D7 1k
rd8 DEVEN_S D8 1k
rd9 DODD_S D9 1k
rd10 DEVEN_S D10 1k
rd11 DODD_S D11 1k
rd12 DEVEN_S D12 1k
rd13 DODD_S D13 1k
rd14 DEVEN_S D14 1k
rd15 DODD_S D15 1k

* circuit
xcontrol CLK CS WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ AL0 AL1 AL2 AL3 DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 DL9 DL10 DL11 DL12 DL13 DL14 DL15
+ WLEN PRE_N PRE SE SE_N SAE SAE_N WDE RESTORE RESTORE_N VDD VSS control
xdecoder AL0 AL1 AL2 AL3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13
+ WL14 WL15 VBWP VBN VDD VSS row_decoder

* word-line sources from the bias block, as in the macro. The IBN reference
* is on before the supply ramps, so VBN is settled from the start and the
* decoupling on it does not delay the first cycle.
ivbn VDD VBN 10u
vclamp VCL_SRC 0 pwl(0 0 1n {vdd-0.25})
rclamp VCL_SRC VCLAMP 100
xbias VBN VBP VBC VBWP VCLAMP RESTORE RESTORE_N VDD VSS bias

xlse SE VSS enable_load
xlsen SE_N VSS enable_load
xlpren PRE_N VSS enable_load
xlpre PRE VSS enable_load
* hold switches and their dummies of 16 columns on the precharge lines
cpre_n PRE_N VSS 215f
cpre PRE VSS 160f
xlsae SAE VSS enable_load
xlsaen SAE_N VSS enable_load
xlwde WDE VSS enable_load
xldl0 DL0 VSS data_load
xldl1 DL1 VSS data_load
xldl2 DL2 VSS data_load
xldl3 DL3 VSS data_load
xldl4 DL4 VSS data_load
xldl5 DL5 VSS data_load
xldl6 DL6 VSS data_load
xldl7 DL7 VSS data_load
xldl8 DL8 VSS data_load
xldl9 DL9 VSS data_load
xldl10 DL10 VSS data_load
xldl11 DL11 VSS data_load
xldl12 DL12 VSS data_load
xldl13 DL13 VSS data_load
xldl14 DL14 VSS data_load
xldl15 DL15 VSS data_load
xlwl0 WL0 VSS word_load
xlwl1 WL1 VSS word_load
xlwl2 WL2 VSS word_load
xlwl3 WL3 VSS word_load
xlwl4 WL4 VSS word_load
xlwl5 WL5 VSS word_load
xlwl6 WL6 VSS word_load
xlwl7 WL7 VSS word_load
xlwl8 WL8 VSS word_load
xlwl9 WL9 VSS word_load
xlwl10 WL10 VSS word_load
xlwl11 WL11 VSS word_load
xlwl12 WL12 VSS word_load
xlwl13 WL13 VSS word_load
xlwl14 WL14 VSS word_load
xlwl15 WL15 VSS word_load

.control
set num_threads=1
save CLK CS WE AL0 AL1 AL2 AL3 DL0 DL1 WLEN PRE_N PRE SE SE_N SAE SAE_N WDE
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 xdecoder.PH1
tran 5p 68n 0 50p

* a failed measurement keeps its old value, so each starts from a marker
let missing = 999

* read of row 5 at 10 ns
let tclk = missing
let tse = missing
let twl = missing
let tsae = missing
let twloff = missing
let twllow = missing
let tseoff = missing
let tpreoff = missing
meas tran tclk when v(CLK)=$&vhalf rise=1 from=9n
meas tran tse when v(SE)=$&vhalf rise=1 from=9n
meas tran twl when v(WL5)=$&vhalf rise=1 from=9n
meas tran tsae when v(SAE)=$&vhalf rise=1 from=9n
meas tran twloff when v(WL5)=$&vhalf fall=1 from=9n
meas tran twllow when v(WL5)=0.3 fall=1 from=9n
meas tran tseoff when v(SE)=$&vhalf fall=1 from=9n
meas tran tpreoff when v(PRE_N)=$&vhalf fall=1 from=9n
let t_clk_se_ns = (tse - tclk)*1e9
let t_se_wl_ns = (twl - tse)*1e9
let t_wl_sae_ns = (tsae - twl)*1e9
let t_sae_wloff_ns = (twloff - tsae)*1e9
let t_wloff_se_ns = (tseoff - twllow)*1e9
let t_cycle_ns = (tpreoff - tclk)*1e9
let twlen = missing
let twlenoff = missing
let tph = missing
meas tran twlen when v(WLEN)=$&vhalf rise=1 from=9n
meas tran twlenoff when v(WLEN)=$&vhalf fall=1 from=9n
meas tran tph when v(xdecoder.PH1)=$&vhalf rise=1 from=9n
let t_se_wlen_ns = (twlen - tse)*1e9
let t_sae_wlenoff_ns = (twlenoff - tsae)*1e9
let t_ph_wl_ns = (twl - tph)*1e9
let t_saeoff_ns = missing
let tsaeoff = missing
meas tran tsaeoff when v(SAE)=$&vhalf fall=1 from=9n
let t_wloff_sae_ns = (tsaeoff - twllow)*1e9
let t_wloff_pre_ns = (tpreoff - twllow)*1e9

* enable edges, 10 to 90 %
let lo = 0.1*$&vhalf*2
let hi = 0.9*$&vhalf*2
let t_se_edge = missing
let t_pre_edge = missing
meas tran t_se_edge trig v(SE) val=$&lo rise=1 targ v(SE) val=$&hi rise=1 from=9n
meas tran t_pre_edge trig v(PRE_N) val=$&lo rise=1 targ v(PRE_N) val=$&hi rise=1 from=9n
let t_sae_edge = missing
let t_se_n_edge = missing
meas tran t_sae_edge trig v(SAE) val=$&lo rise=1 targ v(SAE) val=$&hi rise=1 from=9n
meas tran t_se_n_edge trig v(SE_N) val=$&hi fall=1 targ v(SE_N) val=$&lo fall=1 from=9n
let t_se_edge_ns = t_se_edge*1e9
let t_se_n_edge_ns = t_se_n_edge*1e9
let t_sae_edge_ns = t_sae_edge*1e9
let t_pre_n_edge_ns = t_pre_edge*1e9

* write of row 10 at 20 ns
let tprew = missing
let twdew = missing
let twlw = missing
let twloffw = missing
let twllow_w = missing
let twdeoff = missing
let tpreoffw = missing
meas tran tprew when v(PRE_N)=$&vhalf rise=1 from=19n
meas tran twdew when v(WDE)=$&vhalf rise=1 from=19n
meas tran twlw when v(WL10)=$&vhalf rise=1 from=19n
meas tran twloffw when v(WL10)=$&vhalf fall=1 from=19n
meas tran twllow_w when v(WL10)=0.3 fall=1 from=19n
meas tran twdeoff when v(WDE)=$&vhalf fall=1 from=19n
meas tran tpreoffw when v(PRE_N)=$&vhalf fall=1 from=19n
let t_pre_wde_ns = (twdew - tprew)*1e9
let t_wloff_wde_ns = (twdeoff - twllow_w)*1e9
let t_wde_pre_ns = (tpreoffw - twdeoff)*1e9
let t_write_wl_ns = (twloffw - twlw)*1e9
let t_write_cycle_ns = (tpreoffw - 20.025e-9)*1e9

* precharge level when WDE starts to rise
let pre_at_wde = missing
let twde10 = missing
meas tran twde10 when v(WDE)=$&lo rise=1 from=19n
meas tran pre_at_wde find v(PRE_N) at=$&twde10
let pre_n_at_wde_pct = 100*pre_at_wde/(2*$&vhalf)

* word lines: the addressed row must rise in each cycle and no other row
let wrong_rows = 0
set edges = ( 10 20 30 40 50 60 )
set expect = ( 5 10 6 99 15 0 )
let k = 1
while k le 6
  let from = $edges[$&k]*1e-9
  let to = from + 7.9e-9
  foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let wlmax = missing
    meas tran wlmax max v(WL$row) from=$&from to=$&to
    if $row eq $expect[$&k]
      if wlmax lt 0.9*2*$&vhalf
        let wrong_rows = wrong_rows + 1
      end
    else
      if wlmax gt 0.1*2*$&vhalf
        let wrong_rows = wrong_rows + 1
      end
    end
  end
  let k = k + 1
end

* enables that must stay low: sense in the write, everything when deselected,
* WDE in the reads
let stray_enables = 0
foreach name SE SAE
  let emax = missing
  meas tran emax max v($name) from=20n to=28n
  if emax gt 0.1*2*$&vhalf
    let stray_enables = stray_enables + 1
  end
end
foreach name SE SAE PRE_N WDE WLEN
  let emax = missing
  meas tran emax max v($name) from=40n to=48n
  if emax gt 0.1*2*$&vhalf
    let stray_enables = stray_enables + 1
  end
end
foreach name SE_N SAE_N PRE
  let emin = missing
  meas tran emin min v($name) from=40n to=48n
  if emin lt 0.9*2*$&vhalf
    let stray_enables = stray_enables + 1
  end
end
foreach edge 10 30 50 60
  let from = $edge*1e-9
  let to = from + 7.9e-9
  let emax = missing
  meas tran emax max v(WDE) from=$&from to=$&to
  if emax gt 0.1*2*$&vhalf
    let stray_enables = stray_enables + 1
  end
end

* idle after power-up, before the first edge
let idle_errors = 0
foreach name SE SAE PRE_N WDE WLEN WL0 WL5
  let emax = missing
  meas tran emax max v($name) from=5n to=9.9n
  if emax gt 0.1*2*$&vhalf
    let idle_errors = idle_errors + 1
  end
end

* latched write data while WDE is high
let data_errors = 0
let dl = missing
meas tran dl find v(DL0) at=$&twdeoff
if dl gt $&vhalf
  let data_errors = data_errors + 1
end
let dl = missing
meas tran dl find v(DL1) at=$&twdeoff
if dl lt $&vhalf
  let data_errors = data_errors + 1
end

* CLK high for 2 ns: the address latch must stay closed until row 15 is low
let twllow15 = missing
let tal0 = missing
meas tran twllow15 when v(WL15)=0.3 fall=1 from=50n
meas tran tal0 when v(AL0)=$&vhalf fall=1 from=50n
let t_wloff_latch_ns = (tal0 - twllow15)*1e9

echo "t_clk_se_ns = $&t_clk_se_ns"
echo "t_se_wl_ns = $&t_se_wl_ns"
echo "t_se_wlen_ns = $&t_se_wlen_ns"
echo "t_ph_wl_ns = $&t_ph_wl_ns"
echo "t_wl_sae_ns = $&t_wl_sae_ns"
echo "t_sae_wlenoff_ns = $&t_sae_wlenoff_ns"
echo "t_sae_wloff_ns = $&t_sae_wloff_ns"
echo "t_wloff_se_ns = $&t_wloff_se_ns"
echo "t_wloff_sae_ns = $&t_wloff_sae_ns"
echo "t_wloff_pre_ns = $&t_wloff_pre_ns"
echo "t_cycle_ns = $&t_cycle_ns"
echo "t_se_edge_ns = $&t_se_edge_ns"
echo "t_se_n_edge_ns = $&t_se_n_edge_ns"
echo "t_pre_n_edge_ns = $&t_pre_n_edge_ns"
echo "t_sae_edge_ns = $&t_sae_edge_ns"
echo "t_pre_wde_ns = $&t_pre_wde_ns"
echo "pre_n_at_wde_pct = $&pre_n_at_wde_pct"
echo "t_write_wl_ns = $&t_write_wl_ns"
echo "t_wloff_wde_ns = $&t_wloff_wde_ns"
echo "t_wde_pre_ns = $&t_wde_pre_ns"
echo "t_write_cycle_ns = $&t_write_cycle_ns"
echo "t_wloff_latch_ns = $&t_wloff_latch_ns"
echo "wrong_rows = $&wrong_rows"
echo "stray_enables = $&stray_enables"
echo "idle_errors = $&idle_errors"
echo "data_errors = $&data_errors"
.endc
.end
