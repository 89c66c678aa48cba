* Clamp-loop gain of the sense stage, loop broken at each amplifier input
.param vdd=1.2
.include ../spice/bias.spice
.include ../build/xschem/sense_stage.spice
.include ../build/xschem/bitcell.spice
.include ../build/xschem/precharge.spice
.include ../build/xschem/write_driver.spice
.include ../build/xschem/sense_latch.spice

* The cold operating point of the closed loops stalls on nodes that only
* leakage defines, so every node gets a 1 Gohm shunt (1 nA at 1 V).
.option rshunt=1e9

* supplies and bias
vdd vdd 0 {vdd}
vclamp clamp_source 0 {vdd-0.25}
rclamp clamp_source vclamp 100
cclamp vclamp 0 5p
ibn vdd vbn 10u
xbias vbn vbp vbc vbwp vclamp 0 vdd vdd 0 bias

* enables, sensing on
vse se_source 0 {vdd}
rse se_source se 1k
vse_n se_n_source 0 0
rse_n se_n_source se_n 1k

* column, row 0 selected and storing 0, so BL carries the cell current
vwl wl 0 {vdd}
xcell0 bl blb wl vdd 0 bitcell
xcell1 bl blb 0 vdd 0 bitcell
xcell2 bl blb 0 vdd 0 bitcell
xcell3 bl blb 0 vdd 0 bitcell
xcell4 bl blb 0 vdd 0 bitcell
xcell5 bl blb 0 vdd 0 bitcell
xcell6 bl blb 0 vdd 0 bitcell
xcell7 bl blb 0 vdd 0 bitcell
xcell8 bl blb 0 vdd 0 bitcell
xcell9 bl blb 0 vdd 0 bitcell
xcell10 bl blb 0 vdd 0 bitcell
xcell11 bl blb 0 vdd 0 bitcell
xcell12 bl blb 0 vdd 0 bitcell
xcell13 bl blb 0 vdd 0 bitcell
xcell14 bl blb 0 vdd 0 bitcell
xcell15 bl blb 0 vdd 0 bitcell
* A nodeset on the cell is lost when the operating point needs gmin
* stepping, so QB is held at the supply instead. It carries no current in
* this state and leaves Q and the read current alone.
rhold xcell0.qb vdd 1k
cbl_far bl 0 6f
cbl_near bl 0 6f
cblb_far blb 0 6f
cblb_near blb 0 6f

* precharge and write driver off
vpre_n pre_n 0 {vdd}
vpre pre 0 0
xprecharge bl blb pre_n pre vclamp vdd precharge
xwrite bl blb 0 0 vdd 0 write_driver

* loop breaks
* The inductors close each loop at DC and the capacitors inject the test
* signal above a few hundred kHz, so the sweep starts at 1 MHz.
lbreak bl bls 1
cbreak bls inject 1
vinject inject 0 dc 0 ac 1
lbreakb blb blbs 1
cbreakb blbs injectb 1
vinjectb injectb 0 dc 0 ac 1

xdut bl blb bls blbs in inb se se_n vclamp vbn vbp vbc vdd 0 sense_stage

* start near the clamp point
.nodeset v(bl)={vdd-0.25} v(blb)={vdd-0.25} v(bls)={vdd-0.25} v(blbs)={vdd-0.25}


* latch held in equalisation
cin in 0 1f
cinb inb 0 1f
xlatch in inb 0 q vdd 0 sense_latch
cq q 0 10f

.control
set num_threads=1
ac dec 100 1e6 1e11

* loop gain of each side
let gain_cell = -v(bl)/v(bls)
let gain_bleed = -v(blb)/v(blbs)
let mag_cell = db(gain_cell)
let mag_bleed = db(gain_bleed)
let phase_cell = 180/pi*cph(gain_cell)
let phase_bleed = 180/pi*cph(gain_bleed)

* unity crossings
* A side whose gain never falls through 0 dB fails its measure, and the
* lines below then stop the run before any margin is printed.
meas ac f_cell when mag_cell=0 fall=1
meas ac f_bleed when mag_bleed=0 fall=1
meas ac phase_at_cell find phase_cell at=f_cell
meas ac phase_at_bleed find phase_bleed at=f_bleed
let pm_cell = 180 + phase_at_cell
let pm_bleed = 180 + phase_at_bleed
let pm_worse = pm_cell
if pm_bleed < pm_cell
  let pm_worse = pm_bleed
end
let f_unity_cell = f_cell/1e6
let f_unity_bleed = f_bleed/1e6

echo "phase_margin_deg = $&pm_worse"
echo "pm_cell_side_deg = $&pm_cell"
echo "pm_bleed_side_deg = $&pm_bleed"
echo "f_unity_cell_mhz = $&f_unity_cell"
echo "f_unity_bleed_mhz = $&f_unity_bleed"
.endc
.end
