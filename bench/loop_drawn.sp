* Clamp-loop gain of the drawn column, loop broken at each amplifier gate
*
* bench/loop_drawn.tcl writes this deck for the corner: the corner's header and
* netlist replace the lines up to the bias, the column is the netlist's column
* with each amplifier input gate moved to a port of its own (BLS, BLBS), and
* @HOLD@ names the cell node that is held at VDD (the read cell's QB for a
* stored 0, its Q for a stored 1).
.param vdd=1.2
.include ../spice/bias.spice

* supplies and bias: VCLAMP from VDD - 0.25 V behind 100 ohm, 10 uA into IBN
vdd vdd 0 {vdd}
vclamp clamp_source 0 {vdd-0.25}
rclamp clamp_source vclamp 100
ibn vdd ibn 10u
xbias ibn vbp vbc vbwp vclamp restore restore_n vdd 0 bias
vrestore restore 0 0
vrestore_n restore_n 0 {vdd}

* enables of a read with the lines released: precharge off, SE high and SE_N
* low, each from a 1 kohm source; SAE, WDE and DL low
vpre_n pre_n_source 0 {vdd}
rpre_n pre_n_source pre_n 1k
vpre pre_source 0 0
rpre pre_source pre 1k
vse se_source 0 {vdd}
rse se_source se 1k
vse_n se_n_source 0 0
rse_n se_n_source se_n 1k
vsae sae 0 0
vwde wde 0 0
vdl dl 0 0

* row 15, the far one, on; the others off
vwl wl15 0 {vdd}

* the drawn column, its amplifier gates brought out, Q on 10 fF
xcol bl blb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl15
+ pre_n pre wde dl se se_n sae vclamp ibn vbp vbc q vdd 0 bls blbs column_loop
cq q 0 10f

* A nodeset on the cell is lost when the operating point needs gmin stepping,
* so the node that stands at VDD in this state is held there instead; it
* carries no current and leaves the read current alone.
rhold @HOLD@ vdd 1k

* loop breaks
* The inductors close each loop at DC and the capacitors inject the test
* signal above a few hundred kHz, so the sweep starts at 1 MHz. One side is
* driven at a time, since the two loops couple through the layout.
lbreak bl bls 1
cbreak bls inject 1
vinject inject 0 dc 0 ac 1
lbreakb blb blbs 1
cbreakb blbs injectb 1
vinjectb injectb 0 dc 0 ac 0

.nodeset v(bl)={vdd-0.25} v(blb)={vdd-0.25} v(bls)={vdd-0.25} v(blbs)={vdd-0.25}

.control
set num_threads=1
op
let bl_op = v(bl)
let blb_op = v(blb)
echo "bl_op_v = $&bl_op"
echo "blb_op_v = $&blb_op"
* phase of each side's loop gain where it falls through 0 dB
* A side whose gain never falls through 0 dB fails its measure; its margin
* is then not printed, and bench/loop_drawn.tcl fails the run.
ac dec 100 1e6 1e11
let gain_bl = -v(bl)/v(bls)
let mag_bl = db(gain_bl)
let phase_bl = 180/pi*cph(gain_bl)
meas ac f_bl when mag_bl=0 fall=1
meas ac phase_at_bl find phase_bl at=f_bl
let pm_bl = 180 + phase_at_bl
let f_unity_bl = f_bl/1e6
alter @vinject[acmag] = 0
alter @vinjectb[acmag] = 1
ac dec 100 1e6 1e11
let gain_blb = -v(blb)/v(blbs)
let mag_blb = db(gain_blb)
let phase_blb = 180/pi*cph(gain_blb)
meas ac f_blb when mag_blb=0 fall=1
meas ac phase_at_blb find phase_blb at=f_blb
let pm_blb = 180 + phase_at_blb
let f_unity_blb = f_blb/1e6

echo "pm_bl_deg = $&ac1.pm_bl"
echo "pm_blb_deg = $&pm_blb"
echo "f_unity_bl_mhz = $&ac1.f_unity_bl"
echo "f_unity_blb_mhz = $&f_unity_blb"
.endc
.end
