* heath-clamp control
.subckt control CLK CS WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ AL0 AL1 AL2 AL3 DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 DL9 DL10 DL11 DL12 DL13 DL14 DL15
+ WLEN PRE_N PRE SE SE_N SAE SAE_N WDE RESTORE RESTORE_N VDD VSS

* latch enables, open while CLK is low and no cycle runs
* BUSY also covers tap 4, so no new cycle can start while the end of the last
* one still holds CYC reset.
xbusy BUSY CYC_FAST TAP4 VDD VSS sg13g2_or2_1
xopen OPEN CLK BUSY VDD VSS sg13g2_nor2_2
xopendata OPEN_DATA CLK CYC_FAST VDD VSS sg13g2_nor2_2

* input latches
xlcs CS_Q CS OPEN VDD VSS sg13g2_dlhq_1
xlwe WE_Q WE OPEN VDD VSS sg13g2_dlhq_1
xwen WE_Q_N WE_Q VDD VSS sg13g2_inv_1
xla0 AL0 A0 OPEN VDD VSS sg13g2_dlhq_1
xla1 AL1 A1 OPEN VDD VSS sg13g2_dlhq_1
xla2 AL2 A2 OPEN VDD VSS sg13g2_dlhq_1
xla3 AL3 A3 OPEN VDD VSS sg13g2_dlhq_1
xld0 DL0 D0 OPEN_DATA VDD VSS sg13g2_dlhq_1
xld1 DL1 D1 OPEN_DATA VDD VSS sg13g2_dlhq_1
xld2 DL2 D2 OPEN_DATA VDD VSS sg13g2_dlhq_1
xld3 DL3 D3 OPEN_DATA VDD VSS sg13g2_dlhq_1
xld4 DL4 D4 OPEN_DATA VDD VSS sg13g2_dlhq_1
xld5 DL5 D5 OPEN_DATA VDD VSS sg13g2_dlhq_1
xld6 DL6 D6 OPEN_DATA VDD VSS sg13g2_dlhq_1
xld7 DL7 D7 OPEN_DATA VDD VSS sg13g2_dlhq_1
xld8 DL8 D8 OPEN_DATA VDD VSS sg13g2_dlhq_1
xld9 DL9 D9 OPEN_DATA VDD VSS sg13g2_dlhq_1
xld10 DL10 D10 OPEN_DATA VDD VSS sg13g2_dlhq_1
xld11 DL11 D11 OPEN_DATA VDD VSS sg13g2_dlhq_1
xld12 DL12 D12 OPEN_DATA VDD VSS sg13g2_dlhq_1
xld13 DL13 D13 OPEN_DATA VDD VSS sg13g2_dlhq_1
xld14 DL14 D14 OPEN_DATA VDD VSS sg13g2_dlhq_1
xld15 DL15 D15 OPEN_DATA VDD VSS sg13g2_dlhq_1

* cycle start
* START_N pulses low from the CLK edge until OPEN and its delayed copy have both
* fallen. ARM_N rises with the first of them to open, so a new edge is accepted
* as soon as the latches have reopened after a cycle.
xarmdelay OPEN_DELAY OPEN VDD VSS sg13g2_dlygate4sd1_1
xarm ARM_N OPEN OPEN_DELAY CS_Q VDD VSS sg13g2_o21ai_1
xstart START_N ARM_N CLK VDD VSS sg13g2_nand2b_2

* cycle state
* CYC only drives the latch loop, the enable drivers and two buffers. CYC_FAST
* takes the few loads that decide how soon the latches reopen after a cycle.
xcyc CYC START_N CYC_N VDD VSS sg13g2_nand2_2
xcycn CYC_N CYC END_N VDD VSS sg13g2_nand2_1
xcycfast CYC_FAST CYC VDD VSS sg13g2_buf_2

* precharge release
* A write releases the bitlines at the clock edge and holds them released to
* the end of the cycle. A read releases them only at tap 0, once the clamp
* loops have settled against the held lines, and takes them back at tap 3,
* before the word line falls.
xprewrite PRE_WRITE_N CYC_FAST WE_Q VDD VSS sg13g2_nand2_1
xpreread PRE_READ_N TAP0 TAP3_N VDD VSS sg13g2_nand2_1
xpredrive PRE_DRIVE PRE_WRITE_N PRE_READ_N VDD VSS sg13g2_and2_2
xpren PRE_N PRE_DRIVE VDD VSS sg13g2_inv_16
xprebuf PRE_BUF PRE_DRIVE VDD VSS sg13g2_inv_2
xpre PRE PRE_BUF VDD VSS sg13g2_inv_8

* sense enable, reads only
* SE_N switches on the sources of the feeds and amplifier loads in every
* column, and each sense stage starts its tails, bleeds and loads from it
* through a local inverter, so two inv_16 drive it. SE follows two gates later
* and only opens the parks of the feed gates. SE_N rises again at tap 3, once
* the comparator has resolved, in step with PRE_N falling; the hold switches
* on PRE_N keep the lines within about 20 mV while the loops stop (one-column
* read at tt).
xseallow SE_ALLOW WE_Q_N TAP3_N VDD VSS sg13g2_and2_1
xsendrive SE_N_DRIVE CYC SE_ALLOW VDD VSS sg13g2_nand2_2
xsenbuf SE_N_BUF SE_N_DRIVE VDD VSS sg13g2_inv_4
xsena SE_N SE_N_BUF VDD VSS sg13g2_inv_16
xsenb SE_N SE_N_BUF VDD VSS sg13g2_inv_16
xsedelaya SE_DELAY_A SE_N VDD VSS sg13g2_inv_2
xsedelayb SE_DELAY_B SE_DELAY_A VDD VSS sg13g2_inv_4
xsea SE SE_DELAY_B VDD VSS sg13g2_inv_8
xseb SE SE_DELAY_B VDD VSS sg13g2_inv_8

* timing chain
* Every tap has CYC_BUF on one input, so all of them clear one gate after the
* cycle ends. The delay stages of tap 2 are AND gates for the same reason: a
* plain delay line would still carry the last cycle's pulse when the next one
* starts at the minimum period.
xcycbuf CYC_BUF CYC VDD VSS sg13g2_buf_4

* tap 0, precharge release: the loops settle for about 0.3 ns after SE
xs0a STAGE0_A CYC_BUF CYC_BUF VDD VSS sg13g2_and2_1
xs0b STAGE0_B STAGE0_A CYC_BUF VDD VSS sg13g2_and2_1
xtap0 TAP0 STAGE0_B CYC_BUF VDD VSS sg13g2_and2_2

* tap 1, word-line enable on, once the released lines are quiet
xd1 DELAY1 TAP0 VDD VSS sg13g2_buf_1
xtap1 TAP1 DELAY1 CYC_BUF VDD VSS sg13g2_and2_2

* tap 2, sense amplifier enable
* The word line to SAE interval is set by the number of stages here (eleven
* and2 stages, about 0.11 ns each at ss), which covers the 0.5 ns word-line
* ramp and the settling of the loops after it.
xs2a STAGE2_A TAP1 CYC_BUF VDD VSS sg13g2_and2_1
xs2b STAGE2_B STAGE2_A CYC_BUF VDD VSS sg13g2_and2_1
xs2c STAGE2_C STAGE2_B CYC_BUF VDD VSS sg13g2_and2_1
xs2d STAGE2_D STAGE2_C CYC_BUF VDD VSS sg13g2_and2_1
xs2e STAGE2_E STAGE2_D CYC_BUF VDD VSS sg13g2_and2_1
xs2f STAGE2_F STAGE2_E CYC_BUF VDD VSS sg13g2_and2_1
xs2g STAGE2_G STAGE2_F CYC_BUF VDD VSS sg13g2_and2_1
xs2h STAGE2_H STAGE2_G CYC_BUF VDD VSS sg13g2_and2_1
xs2i STAGE2_I STAGE2_H CYC_BUF VDD VSS sg13g2_and2_1
xs2j STAGE2_J STAGE2_I CYC_BUF VDD VSS sg13g2_and2_1
xtap2 TAP2 STAGE2_J CYC_BUF VDD VSS sg13g2_and2_2

* tap 3, precharge back on once the latch comparator has resolved
xs3a STAGE3_A TAP2 CYC_BUF VDD VSS sg13g2_and2_1
xs3b STAGE3_B STAGE3_A CYC_BUF VDD VSS sg13g2_and2_1
xtap3n TAP3_N STAGE3_B CYC_BUF VDD VSS sg13g2_nand2_2
xtap3 TAP3 TAP3_N VDD VSS sg13g2_inv_1

* tap 3b, word-line enable off, after the precharge holds the lines
xtap3b TAP3B TAP3 CYC_BUF VDD VSS sg13g2_and2_1

* tap 4, word line is low: enables off and cycle end
xd4 DELAY4 TAP3B VDD VSS sg13g2_dlygate4sd1_1
xtap4 TAP4 DELAY4 TAP3B CYC_FAST VDD VSS sg13g2_and3_1

* word-line enable
* CYC_BUF in the NAND keeps WLEN low while the taps clear.
xtap3bn TAP3B_N TAP3B VDD VSS sg13g2_inv_1
xwlendrive WLEN_DRIVE TAP1 TAP3B_N CYC_BUF VDD VSS sg13g2_nand3_1
xwlen WLEN WLEN_DRIVE VDD VSS sg13g2_inv_4

* sense amplifier enable, reads only
xsaedrivea SAE_DRIVE_A TAP2 WE_Q_N VDD VSS sg13g2_nand2_2
xsaea SAE SAE_DRIVE_A VDD VSS sg13g2_inv_8
xsaedriveb SAE_DRIVE_B TAP2 WE_Q_N VDD VSS sg13g2_nand2_2
xsaeb SAE SAE_DRIVE_B VDD VSS sg13g2_inv_8
xsaendrive SAE_N_DRIVE TAP2 WE_Q_N VDD VSS sg13g2_nand2_1
xsaenbuf SAE_N_BUF SAE_N_DRIVE VDD VSS sg13g2_inv_2
xsaen SAE_N SAE_N_BUF VDD VSS sg13g2_inv_8

* VBP restore after each read
* A pulse of six delay stages from the end of SE. Each stage is gated by
* SE_OFF, so SE clears the whole chain within one delay cell and the pulse
* never depends on the previous cycle.
xrsoff SE_OFF SE_N_DRIVE VDD VSS sg13g2_buf_2
xrsd1 RESTORE_DELAY1 SE_OFF VDD VSS sg13g2_dlygate4sd3_1
xrs1 RESTORE_STAGE1 RESTORE_DELAY1 SE_OFF VDD VSS sg13g2_and2_1
xrsd2 RESTORE_DELAY2 RESTORE_STAGE1 VDD VSS sg13g2_dlygate4sd3_1
xrs2 RESTORE_STAGE2 RESTORE_DELAY2 SE_OFF VDD VSS sg13g2_and2_1
xrsd3 RESTORE_DELAY3 RESTORE_STAGE2 VDD VSS sg13g2_dlygate4sd3_1
xrs3 RESTORE_STAGE3 RESTORE_DELAY3 SE_OFF VDD VSS sg13g2_and2_1
xrsd4 RESTORE_DELAY4 RESTORE_STAGE3 VDD VSS sg13g2_dlygate4sd3_1
xrs4 RESTORE_STAGE4 RESTORE_DELAY4 SE_OFF VDD VSS sg13g2_and2_1
xrsd5 RESTORE_DELAY5 RESTORE_STAGE4 VDD VSS sg13g2_dlygate4sd3_1
xrs5 RESTORE_STAGE5 RESTORE_DELAY5 SE_OFF VDD VSS sg13g2_and2_1
xrsd6 RESTORE_DELAY6 RESTORE_STAGE5 VDD VSS sg13g2_dlygate4sd3_1
xrs6 RESTORE_STAGE6 RESTORE_DELAY6 SE_OFF VDD VSS sg13g2_and2_1
xrestoredrive RESTORE_DRIVE_N RESTORE_STAGE6 SE_OFF VDD VSS sg13g2_nand2b_1
xrestore RESTORE RESTORE_DRIVE_N VDD VSS sg13g2_inv_2
xrestorebuf RESTORE_BUF RESTORE_DRIVE_N VDD VSS sg13g2_inv_2
xrestoren RESTORE_N RESTORE_BUF VDD VSS sg13g2_inv_8

* write driver enable
* WDE waits for PRE_N itself and drops one delay cell after tap 4, and the cycle
* ends only once WDE is seen low, so the precharge and the write driver never
* overlap.
xwriteon WRITE_ON PRE_N WE_Q CYC_FAST VDD VSS sg13g2_and3_1
xwdeoff WDE_OFF TAP4 VDD VSS sg13g2_dlygate4sd1_1
xtap4n TAP4_N WDE_OFF VDD VSS sg13g2_inv_1
xwdedrive WDE_DRIVE WRITE_ON TAP4_N VDD VSS sg13g2_nand2_2
xwde WDE WDE_DRIVE VDD VSS sg13g2_inv_8
xwdelow WDE_LOW WDE VDD VSS sg13g2_inv_1

* cycle end
xend END_N TAP4 WDE_LOW VDD VSS sg13g2_nand2_1
.ends
