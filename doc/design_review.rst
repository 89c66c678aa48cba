Design review
=============

The plan of heath-clamp was reviewed before any design work, by reviewers who
saw only the requirements and the plan. Each finding below was worked by hand
from the kit's models and Liberty. A second reading of the plan added the cases
C1 to C4, the first transistor cut added R13 to R19, the second cut R20 to R30, and the drawn column's loop and the return from standby R31 and R32. The table gives each
failing case, its severity, what the design does about it now, and the test or
run that covers it with its outcome. Every outcome comes from the whole run of
``.ci/run`` on a clean clone of commit 3660e3a (called the CI run below), with
the drawn column extracted in the access, macro, standby and model benches,
unless it names another run. The third cut's findings, R20 to R30, come from
the review of the second cut and of the revised read path; their outcomes
come from the clean-clone run of commit 917f1df, those of R31 and R32 from
`signoff sim` runs of the loop_drawn and wake benches, and the outcomes of R1 to R19
and C1 to C4 were not brought up to that run. Where a figure comes from the clean-clone run of
839a39a, which has the model's final history and ended SIGNOFF OPEN as well,
the outcome says so.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and outcome
   * - R1
     - ss, 1.08 V, -40 C: SE rises with the feed gates at VDD behind a closed
       precharge, so the loop is still 0.25 V short when WL rises and the
       '0' bitline falls 110 to 400 mV.
     - high
     - While SE is low the feed gates are parked at VBP, the gate of a replica
       feed that carries one bleed with its drain held at the clamp level, and
       each feed is cut at its source. SE starts the loops against the held
       lines, and the precharge releases them later (R13).
     - access bench from the disabled state, excursion at the SE edge and over
       the cycle at every corner. Outcome: the SE edge moves the held lines
       40 mV (ff) to 74 mV (ss); over the whole read the excursion is 89.6 mV
       (sf) to 167.7 mV (fs), worst at the word-line rise (R15).
       bitline_excursion is missed and listed.
   * - R2
     - tt: a bleed of a tenth of the cell current makes the '0'-side feed swing
       its current 17.7 times, and the bitline falls 96 mV or more.
     - high
     - Bleed of 20 uA, about two thirds of the ss cell current.
     - access bench at every corner, loop bench on the bleed-only side.
       Outcome: the bleed-only side keeps the loop stable (R10), but the
       word-line rise still moves the cell's line 90 mV (sf) to 168 mV (fs);
       open with R15.
   * - R3
     - ff, 1.32 V, 105 C: the feed gate is slew-limited at word-line rise and
       the bitline falls about 95 mV.
     - high
     - Feed sized for the ff cell current, tails of 60 uA, Miller
       compensation from the bitline to the feed gate so that the feed answers
       a step at once, and a word line that rises at a fixed 80 uA.
     - access bench at ff and fs. Outcome: 141 mV at the word-line rise at ff
       and 168 mV at fs. Open with R15, listed.
   * - R4
     - ff: precharge release kicks the bitlines up 100 to 145 mV per um of
       switch width, and the bleed-only side recovers slowly.
     - high
     - Dummies of half the switch and equaliser width, driven in antiphase.
       The switches are 1 um, not minimum, because the restore after a write
       needs them.
     - access bench, excursion between the release and the word-line rise.
       Outcome: 65 mV (sf) to 131 mV (ff) in that window, which also holds the
       loops' own settling after the release. Open with R15.
   * - R5
     - ss offset run: both mirrors reach 0.93 V before SAE, leave saturation,
       and the latch decides on its own offset.
     - high
     - The latch inputs are held at VSS by resets with full gate drive until
       SAE, and a PMOS cascode biased from VBC holds each mirror drain near
       the clamp level.
     - offset bench at ss, -40 and 105 C, 30 samples each, mirror drains
       printed at SAE. Outcome: the drains stand at most 51.5 mV (-40 C) and
       39.7 mV (105 C) from the clamp level at SAE, inside the 100 mV of the
       plan. sense_offset is missed (mean and 3 sigma -36.1 to +24.8 % at
       -40 C) and listed.
   * - R6
     - ss, SE rising: 32 tails and bleeds kick VBN 50 to 95 mV.
     - medium
     - Tails and bleeds switched at their drains, 5.5 pF of MOS decoupling on
       VBN and 6.2 pF on VCLAMP.
     - access bench prints VBN's deviation during the reads; macro bench.
       Outcome: VBN moves 25 mV (ss, -40 C) to 48 mV (ff) and VCLAMP 25 to
       31 mV during reads; the macro reads every bit at all five corners.
   * - R7
     - ss write: WDE with the precharge still closed draws about 3 mA from
       VCLAMP. At the end of a read SE falling before WL leaves the cell on an
       unfed bitline.
     - medium
     - The control raises WDE only once PRE_N is high and ends the cycle only
       once WDE is low. A read takes the lines back with the precharge before
       the word line falls, and SE falls last.
     - macro bench prints VCLAMP's minimum and the charge of each write; the
       access bench measures the excursion over the whole read. Outcome:
       enable_order is met at every corner; VCLAMP falls 32 mV (ss) to 86 mV (ff) below
       its level during the macro runs, with 1.37 to 1.80 pC a write.
   * - R8
     - ss: input flip-flops put SE at 0.8 ns and WL at 0.87 ns, leaving the
       loops 0.07 ns.
     - medium
     - Input latches transparent while CLK is low and no cycle runs, and the
       cycle state set from the CLK edge through a NAND latch.
     - access bench at ss, -40 and 105 C. Outcome: SE reaches the far column
       at 50 % 0.91 ns after the edge, the precharge releases at 1.14 ns and
       the word line is at 50 % at 1.86 ns (slowest read at ss, -40 C), so the
       loops get 0.23 ns before the release. read_access is 3.89 ns against
       3.5 ns, missed and listed; the latch comparator sets most of the rest
       (design notes).
   * - R9
     - The 96-cycle whole-macro run takes 55 minutes to hours.
     - high
     - Four whole-macro decks of four words each run side by side from an
       operating point, on trapezoidal integration at reltol 3e-4 with KLU.
     - macro bench at every corner, cost in the README's core-minute table.
       Outcome: bits_correct 1024 at all five corners; one part deck with the extracted column takes 920 s of CPU at tt (reltol 3e-4) and about 1,050 s at ss, sf and fs (5e-4), measured outside CI.
   * - R10
     - ff: the feed's gm differs 7.5 times between the sides, so one zero
       cannot give both 60 degrees.
     - medium
     - The larger bleed narrows the spread, and the compensation node sits at
       bias between reads because the feed gate is parked at VBP.
     - loop bench on both sides at every corner, worse side reported.
       Outcome: 53.7 degrees at sf is the least and 82.9 at ss the most;
       clamp_stability met, and the planted small Miller capacitor fails it.
   * - R11
     - No configuration judges the drawn slice.
     - high
     - signoff/column.toml of kind analog judges the slice drawn by
       layout/column.tcl (DRC, LVS, extraction) with a one-column read bench,
       and layout/rules.tcl measures LU.b and the wide-metal spacing on its
       GDS. A planted spacing error in a bitcell runs against it.
     - column.toml and ``make rules`` in CI. Outcome: DRC and LVS pass, no
       LU.b or wide-metal violation, the column alone reads 5 of 5 at all
       five corners, its excursion row is missed and listed, and the planted
       spacing fault fails DRC.
   * - R12
     - IBN alone is twice the standby stretch limit.
     - low
     - Standby is defined with IBN off. The bias needs 1 us after IBN
       returns before the first access, read or write, which the model
       checks.
     - standby bench with IBN off and the clock stopped, at ff. Outcome:
       21.3 uA against the 5 uA stretch limit, printed and not gating.
   * - R13
     - ss, -40 C: the precharge releases about 0.35 ns after CLK, before SE,
       so the loops start on floating bitlines.
     - high
     - SE first; the precharge releases at tap 0 once the loops have settled
       against the held lines, the word line rises at tap 1, the precharge
       takes the lines back at tap 3 before the word line falls, and SE falls
       last.
     - control bench at every corner and the access bench's edge windows,
       which read 0 and void the run if the order breaks. Outcome: the order
       holds at every corner (enable_order met, every window of every read
       measured); the SE edge still moves the held lines 40 to 74 mV (R1).
   * - R14
     - ss, -40 C: a write of opposite data drags VBP and the parked gates up
       through 16 Miller capacitors; the next read misreads.
     - high
     - A switch at the bitline end of each Miller capacitor, open while SE is
       low, with that plate parked at VCLAMP; VBP from the replica feed with
       no static driver.
     - access bench, reads after a write of the opposite data, parked gates
       printed against VBP. Outcome: every read after a write returns the
       right data at every corner. The write no longer moves VBP, but a read
       does: the parked gates stand 6 to 12 mV off VBP at the first read and
       29 to 121 mV at later ones, against 20 mV. Listed as park_recovery
       with three attempts.
   * - R15
     - ff, 1.32 V, 105 C: the word-line rise outruns a loop whose drive does
       not follow the cell current.
     - high
     - The word line rises and falls at a fixed 80 uA from the IBN reference
       (about 0.5 ns at every corner), the tails carry 60 uA and the bleed
       20 uA. The loop drive still does not follow the cell current.
     - access bench at every corner. Outcome: 89.6 mV (sf) to 167.7 mV (fs),
       worst at the word-line rise; the drawn column alone gives 90.7 to
       161.6 mV. bitline_excursion and column_excursion are missed and listed
       with three attempts.
   * - R16
     - ss, -40 C: the word-line fall overshoots the bitline by about 90 mV.
     - medium
     - The precharge takes the lines back before the word line falls, and
       the fall is the same fixed-current ramp as the rise.
     - access bench, excursion at the word-line fall. Outcome: 70 mV (sf) to
       96 mV (fs) in that window; open with R15.
   * - R17
     - ss, -40 C: the latch pair regenerates before SAE.
     - high
     - Resets with full gate drive hold both latch inputs at VSS until SAE
       and an equaliser ties them two gates longer; the NMOS pair decides
       alone and the PMOS pair joins four gates later. Feed, mirror, amplifier
       and latch pairs are sized from the offset budget.
     - offset bench at ss, -40 and 105 C, 30 samples each, latch input
       difference before SAE printed. Outcome: the inputs differ by 21 to
       37 mV at -40 C and 15 to 27 mV at 105 C just before SAE, so the pair
       no longer regenerates early; every sample gave an offset. The spread
       still misses: -36.1 to +24.8 % at -40 C, listed.
   * - R18
     - tt: the energy margin is nearly used up.
     - medium
     - No static VBP driver. The mirror branches are not switched off after
       the decision: cutting them steps the mirror drains and kicks the feed
       gates in the middle of the read.
     - macro bench, read_energy at tt. Outcome: 29.0 pJ against 15 pJ,
       missed and listed with three attempts; the model's block runs give
       31.2 pJ.
   * - R19
     - CI cannot hold the drawn column, the model and the faults.
     - high
     - The macro and access benches start from an operating point; the macro
       decks run trapezoidal at reltol 3e-4 and the access and offset decks
       at 2e-4, all with KLU; the control bench runs on KLU with a 50 ps step
       limit; the circuit faults run on the loop bench and on the model bench
       at tt; the model compares on one read cycle after its history.
     - the clean-clone CI time and the core-minute table in the README.
       Outcome: the clean-clone CI run of 3660e3a took 73.9 minutes and 480 core-minutes of user time, with other work on the machine; the run of 839a39a, on an otherwise idle machine, took 84.9 minutes and 628 core-minutes, so the 60 minutes of the plan are missed (listed as ci_time).
   * - R20
     - Every corner: the clamp amplifier's loads balance 118 to 138 mV from
       the feed gate at the bleed point, so the bleed-only line sits 21 to
       44 mV above VCLAMP at DC.
     - high
     - Tried: loads copied from the feed at half the tail, tail built from
       two bleed devices, 10 um square Miller capacitor. The diode node then
       balanced within 4 mV of VBP and the bleed-only line within 2 mV of
       VCLAMP, but the DC gain stayed near 10 (the VCLAMP-side input device
       sits at the edge of saturation) and the larger Miller capacitor made
       every word-line window worse (worst 124 / 171 / 202 mV against
       92 / 138 / 176 mV at ss / tt / ff). Not taken; the second cut's
       amplifier stays.
     - loop bench, which now prints each line's DC level against VCLAMP, the
       amplifier's gain and the feed's headroom. Outcome: phase margin 49.3 to 83.0 degrees (sf worst) with the second cut's amplifier (loop runs of the clean-clone CI run of 917f1df); the R20 fix itself was not taken, so the bleed-only line still sits above VCLAMP at DC.
   * - R21
     - Every corner: the closing feed source switch lifts the parked feed
       gate 66 to 90 mV, and the amplifier pulls it back through the Miller
       capacitor into the held line (-87 / -123 / -141 mV).
     - high
     - The tails, bleeds and loads start from SE_N through a local inverter,
       with the bleed and tail drains primed from VDD by a pulse between SE_N
       and SE; SE only opens the 4 um parks. A stiff hold (6 um switches on
       the precharge gates, half-size dummies on PRE) holds both lines
       through the start until the release.
     - column_read and access benches, windows W1 and W2. Outcome:
       the start window (clock edge to 50 ps before the release) stays within 20 to 26 mV at every corner with the extracted column (access runs of the CI run of 917f1df), against 40 to 74 mV in the second cut; the parked feed gates still rise 18 to 44 mV above VBP before SE (one-column read, schematic).
   * - R22
     - Every corner: the end of a read moves the held lines -132 to +95 mV
       and leaves the parked gates off VBP.
     - high
     - The precharge and its hold switches close at tap 3, SE_N rises with
       them, and the word line falls at tap 3b while the hold has the lines.
     - column_read and access benches, windows W5 to W7. Outcome:
       the word-line fall and SE-fall windows stay within 27 mV at every corner (access runs of the CI run of 917f1df); the hold window still carries the sag of the word-line rise (67 to 139 mV).
   * - R23
     - tt and ff: the word line outruns the loop (-137 / -122 mV before SAE),
       and SAE does not wait for the ramp.
     - high
     - Not fixed. Ramp currents of 1, 0.75 and 0.5 times the present one,
       each with SAE set for 20 mV on the latch inputs, were measured as a
       frontier (design notes): no ramp within the access budget holds 40 mV
       at tt or ff, and the loop would have to answer about 3.5 times faster.
       The eleven-stage SAE chain stays.
     - column_read bench, window W4, and access bench. Outcome: the word-line rise window is 93 to 145 mV with the extracted column (access runs of the CI run of 917f1df); bitline_excursion missed and listed.
   * - R24
     - tt: SE stays up 2.3 ns, to the end of the cycle; the sense stages take
       15 pJ of the 29.0 pJ a read.
     - high
     - SE_N rises at tap 3, once the comparator has resolved; the mirror
       branches stop with it.
     - macro bench, read_energy at tt, and a one-column read with a supply
       for each block (README). Outcome: SE is up 1.77 ns at tt in the one-column read against 2.28 ns, but the macro read costs 33.0 pJ at tt against 29.0 pJ (macro runs of the CI run of 917f1df), because the hold, the wider feed switches, the start logic and the restore cost more than SE saves; read_energy missed and listed.
   * - R25
     - ss, -40 C: the latch inputs carry a 49 um trunk, and the mirror drain
       does not follow the feed drain.
     - medium
     - Not changed in this cut; the offset and the latch follow as their own
       step.
     - offset bench at ss, 30 samples. Outcome: 30 samples at ss give mean and 3 sigma of -28.0 to +12.7 % at -40 C and -23.9 to +7.3 % at 105 C (offset runs of the CI run of 917f1df); sense_offset met.
   * - R26
     - The macro runs set the CI time (84.9 minutes).
     - medium
     - Shorter SE and quieter edges leave the solver fewer points a read; no
       corner, cycle or word was removed.
     - the clean-clone CI time and the core-minute table in the README.
       Outcome: the clean-clone run of 917f1df took 88.4 minutes and 650 core-minutes, longer than the 84.9 minutes of 839a39a; ci_time listed.
   * - R27
     - ss: a slower word-line ramp does not fit its step of the access
       budget.
     - medium
     - The ramp is unchanged (see R23); SE still comes 0.9 ns after CLK at
       ss.
     - access bench at ss, both temperatures. Outcome: 3.89 ns at ss, -40 C and 3.87 ns at 105 C (access runs of the CI run of 917f1df); read_access missed and listed.
   * - R28
     - No end of the read meets both the window budget and the SE budget.
     - high
     - The stiff hold of R21 doubles as the hold at the decision: it closes
       with the precharge at tap 3, SE_N rises with it, and the word line
       falls fast one gate later; the hold stays on through the idle time.
     - column_read bench, W5 to W7 at every corner, and read_energy.
       Outcome: closing to SE falling within -2 to +22 mV at tt on the schematic one-column read, and the word-line fall and SE-fall windows within 27 mV at every corner in the access runs of the CI run of 917f1df; the window from SAE to the closing still carries the rise's sag.
   * - R29
     - A read after a read: parking the cell-side gates pulls VBP 29 to
       121 mV off.
     - high
     - Eight replica copies, switched at the sink's drain, run for about
       2.5 ns after SE falls, timed by a chain of six delay cells.
     - access bench, parked gates against VBP (park_recovery). Outcome:
       the parked gates stand 11 to 58 mV off VBP at every read after the first (access runs of the CI run of 917f1df), against 29 to 121 mV; park_recovery still missed and listed.
   * - R30
     - The quiet-start rule misses the switched drains and the Miller plate.
     - high
     - The bleed and tail drains are primed from VDD between SE_N and SE,
       the bleed switch is 1 um so the bleed stays saturated (its drain at
       0.29 V at ss), and the Miller plate stays within 20 mV of VCLAMP
       through the start. The amplifier's source node is not parked; the
       stiff hold absorbs its coupling.
     - column_read bench, windows W1 to W3 at every corner. Outcome:
       the start window stays within 26 mV at every corner (access runs of the CI run of 917f1df); the release window is still 66 to 109 mV, which the amplifier's DC error (R20) and the loop's speed leave.
   * - R31
     - Drawn column, ff, sf and tt: the clamp loop's worse side had 38.5 to
       44.9 degrees.
     - high
     - Loop rows grouped under the periphery, trunks kept off the enables,
       6.5 x 10 um Miller capacitors.
     - loop_drawn bench. Outcome: 49.4 (sf) to 76.6 (fs) degrees.
   * - R32
     - tt: a write 0.51 us after IBN returned from standby was lost.
     - medium
     - The datasheet asks 1 us before any access; the model checks the bias
       on writes too.
     - wake bench. Outcome: 3 of 3 at every corner (signoff sim runs).
   * - C1
     - ss, 10 ns clock high for only 2 ns: the input latches open while WL is
       still high, a second word line rises.
     - high
     - The latches open only while CLK is low and no cycle runs, and every
       enable hangs on the cycle state, never on the level of CLK.
     - control bench, short-clock case, and the model's clock-high check.
       Outcome: one word line a cycle, and the address latches reopen 0.58 to
       1.04 ns after the word line has fallen, at all five corners;
       word_lines_per_cycle and short_clock_latch met.
   * - C2
     - Access and excursion measured only from the disabled state; a write
       leaves one bitline at 0 V and a read leaves the feed gates away from
       VBP.
     - high
     - The access bench reads after a write of the opposite data into another
       word and after a read of the other data, as well as from the disabled
       state, and reports the worst. The model bench compares on the slowest
       of those histories at ss.
     - access bench, reads 2 to 6. Outcome: every read of every history
       returns the right data at all five corners; the slowest at ss is the
       read of zeros after a read of ones that follows a write (3.89 ns).
   * - C3
     - The offset bench could integrate longer than the macro does.
     - medium
     - The offset bench contains the control block and the row decoder, so
       WL, SE and SAE come with their own intervals at the corner.
     - offset bench. Outcome: SAE comes from the control block itself in
       every offset run, 2.63 to 2.71 ns after the clock edge at ss over both temperatures.
   * - C4
     - No setup or hold time between the macro and the logic that drives it.
     - medium
     - The datasheet gives setup and hold for A, CS, WE and D; the setup_hold
       bench measures them on the control block, the model checks them, and
       the controller's flow takes them as output delays.
     - setup_hold bench at every corner against rows of our own, and the
       flow's hold slack. Outcome: the worst measured figures are
       0.051 ns of address setup, 0.055 ns of address hold, 0.010 ns of data setup and 0.125 ns of data hold (setup_hold runs through signoff sim at each corner, on the circuit of both CI runs) against the datasheet's 0.07, 0.07, 0.03 and
       0.15 ns; the controller's worst hold slack is 0.099 ns at
       the fast corner, on CS (flow run of 839a39a).
