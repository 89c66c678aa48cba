Design review
=============

The plan of heath-clamp was reviewed before any design work, by reviewers who
saw only the requirements and the plan. Each finding below was worked by hand
from the kit's models and Liberty. A second reading of the plan added the cases
C1 to C4. The first transistor cut added R13 to R19. The table gives each
failing case, its severity, what the design does about it and the test or run
that covers it. R1 to R10, R12 and C1 to C4 give the outcome at the first cut;
R11 and R13 to R19 give the outcome of the second cut, with the drawn column.
Outcomes name the run that made them; a case whose run has not been made says
so.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and outcome at the first cut
   * - R1
     - ss, 1.08 V, -40 C: SE rises with the feed gates at VDD behind a closed
       precharge, so the loop is still 0.25 V short when WL rises and the
       '0' bitline falls 110 to 400 mV.
     - high
     - Feed gates and the amplifier's diode node are parked at VBP (a feed-sized
       diode carrying one bleed current) while SE is low, and the feed is cut
       at its source. The precharge opens with SE.
     - access bench, read from the disabled state, bitline_excursion at every
       corner. Outcome: missed, 158 mV at tt (access run at tt, three
       temperatures). A slow SE_N had let each feed drain its bitline into its
       own unpowered source (214 mV at tt); SE now follows SE_N. The start-up
       still moves the bitlines 50 to 170 mV, and the waveforms show the
       parked level about 0.1 V above the feed gate's operating level. Open,
       listed.
   * - R2
     - tt: a bleed of a tenth of the cell current makes the '0'-side feed swing
       its current 17.7 times, and the bitline falls 96 mV or more.
     - high
     - Bleed of 15 uA, about half the ss cell current of 32 uA.
     - access bench at every corner, loop bench on the bleed-only side.
       Outcome: the word-line edge moves the cell's bitline about 80 mV at ss
       (offset deck, no mismatch), within the excursion row that stays open.
   * - R3
     - ff, 1.32 V, 105 C: the feed gate is slew-limited at word-line rise and
       the bitline falls about 95 mV.
     - high
     - Feed sized for the ff cell current at 0.23 V across it, tails of 40 uA
       each, Miller compensation from BL to the feed gate so the feed answers
       a bitline step at once.
     - access bench at ff and fs (bitline_excursion). Outcome: 233 mV at ff
       and 170 mV at fs, the worst corners (access runs of the CI run); the
       row is open at every corner.
   * - R4
     - ff: precharge release kicks the bitlines up 100 to 145 mV per um of
       switch width, and the bleed-only side recovers slowly.
     - high
     - Dummies of half the switch and equaliser width, driven in antiphase,
       release on the SE edge. The switches are 1 um, not minimum, because the
       restore after a write needs them.
     - precharge run on a 20 fF bitline at ff: 7.1 mV peak kick. Access bench
       prints the '1'-side excursion.
   * - R5
     - ss offset run: both mirrors reach 0.93 V before SAE, leave saturation,
       and the latch decides on its own offset.
     - high
     - The latch pair is tied by an equaliser until SAE, meant to hold it as
       two diodes near 0.45 V (4 um after the offset runs showed 1 um too
       weak), and each mirror drain is held near the clamp level by a PMOS
       cascode biased from VCLAMP.
     - offset bench prints mirror_drain_dev_mv at SAE. Outcome: the drains
       sit 82 to 98 mV from the clamp level at SAE at ss over 30 samples, but
       the pair itself regenerates before SAE: at -40 C 26 of 30 samples tie
       beyond 75 % and one reads the cell alone wrong (offset run at ss with
       mismatch). sense_offset open, listed.
   * - R6
     - ss, SE rising: 32 tails and bleeds kick VBN 50 to 95 mV.
     - medium
     - Tails and bleeds switched at their drains, 5.5 pF of MOS decoupling on
       VBN and 6.2 pF on VCLAMP.
     - access bench prints vbn_dev_mv, macro bench runs from power-up.
       Outcome: VBN moves 35 to 56 mV during reads at tt and 54 mV at ss,
       105 C (access runs); the macro reads every bit at all five corners
       from power-up (macro runs).
   * - R7
     - ss write: WDE with the precharge still closed draws about 3 mA from
       VCLAMP. At the end of a read SE falling before WL leaves the cell on an
       unfed bitline.
     - medium
     - The control raises WDE only once PRE_N is high, ends the cycle only once
       WDE is low, and drops SE, SAE and PRE_N after the word line is below
       0.3 V.
     - macro bench prints vclamp_min_v and vclamp_charge_per_write_pc; access
       bench measures the excursion over the whole read cycle. Outcome:
       VCLAMP falls 32 to 64 mV below its level over the five corners, most
       at ff, with 0.71 to 0.88 pC a write (macro runs).
   * - R8
     - ss: input flip-flops put SE at 0.8 ns and WL at 0.87 ns, leaving the
       loops 0.07 ns.
     - medium
     - Input latches transparent while CLK is low, the cycle state set from the
       CLK edge through a NAND latch.
     - access bench at ss, -40 and 105 C (read_access). Outcome: 2.63 ns at
       105 C; at -40 C the read that follows a write misreads (see C2).
       read_access open, listed.
   * - R9
     - The 96-cycle whole-macro run takes 55 minutes to hours.
     - high
     - A four-cycle pilot was timed at ss (README). The full run would take
       about 100 minutes, so the macro bench runs four whole-macro decks of four
       words each side by side and adds their bits.
     - pilot record in the README, macro bench at every corner. Outcome:
       each four-word deck takes about 26 minutes at tt alone; bits_correct
       1024 at all five corners (macro runs).
   * - R10
     - ff: the feed's gm differs 7.5 times between the sides, so one zero
       cannot give both 60 degrees.
     - medium
     - Larger bleed (15 uA) narrows the spread. The compensation node sits at
       bias between reads because FG is parked at VBP.
     - loop bench on both sides at every corner, worse side reported.
       Outcome: 48.0 degrees at ff is the least, 60.8 at fs the most (loop
       run at every corner); clamp_stability met.
   * - R11
     - No configuration judges the drawn slice.
     - high
     - signoff/column.toml of kind analog judges the slice drawn by
       layout/column.tcl (DRC, LVS, extraction) with a one-column read bench,
       and layout/rules.tcl measures LU.b and the wide-metal spacing on its
       GDS. A planted spacing error in the bitline runs against it.
     - column.toml in CI. Outcome: DRC and LVS pass, LU.b worst 10.3 um and no
       wide-metal violation (rules.tcl); the column reads 5 of 5 at all five
       corners extracted, and its excursion row is open (column_read runs).
   * - R12
     - IBN alone is twice the standby stretch limit.
     - low
     - Standby is defined with IBN off. VBN needs about 0.5 us after IBN
       returns before the first read.
     - standby bench with IBN off and the clock stopped, at ff. Outcome:
       7.2 uA against the 5 uA stretch limit (standby run at ff).
   * - R13
     - ss, -40 C: the precharge releases about 0.35 ns after CLK, before SE,
       so the loops start on floating bitlines.
     - high
     - SE first; the precharge releases at tap 0 once the loops have settled
       against the held lines, the word line rises at tap 1, the precharge
       takes the lines back at tap 3 before the word line falls, and SE falls
       last.
     - access bench, excursion printed at each edge. Outcome: the order holds
       at every corner (control runs, enable_order met); the SE edge still
       moves the held lines 53 to 115 mV, because the feed gates stand 50 to
       100 mV above VBP when SE rises (one-column read deck at ss, tt, ff).
   * - R14
     - ss, -40 C: a write of opposite data drags VBP and the parked gates up
       through 16 Miller capacitors; the next read misreads.
     - high
     - A switch at the bitline end of each Miller capacitor, open while SE is
       low, with that plate parked at VCLAMP; VBP from a replica feed whose
       drain a VBC cascode holds at the clamp level, at the bleed current, with
       no static driver.
     - access bench, reads after a write of the opposite data, parked-gate
       error printed. Outcome: every read after a write returns the right data
       at every corner (access runs with the extracted column). The write no
       longer moves VBP, but the read does: at each SE fall the 32 feed gates
       share their charge with VBP, which the replica restores on its 20 uA in
       about 11 ns, so the parked gates stand 29 to 121 mV off VBP at every
       read after the first, against 20 mV (access runs of the clean-clone CI
       run of 29281a0). Three attempts are in the design notes. Open, listed.
   * - R15
     - ff, 1.32 V, 105 C: the word-line rise outruns a loop whose drive does
       not follow the cell current.
     - high
     - The word line rises and falls at a fixed 80 uA from the IBN reference
       (about 0.5 ns at every corner), the tails carry 60 uA and the bleed
       20 uA. The loop drive still does not follow the cell current.
     - access bench at ff and fs. Outcome: not met. Three attempts are in the
       design notes; the best reached 53 to 60 mV at ss, 105 mV at tt and
       158 mV at ff, and the feed sizes that the offset needs brought it back
       to 85, 124 and 169 mV (one-column read deck). With the drawn column,
       89.6 mV at sf to 167.7 mV at fs (access runs of the clean-clone CI run
       of 29281a0). bitline_excursion open, listed with its figures.
   * - R16
     - ss, -40 C: the word-line fall overshoots the bitline by about 90 mV.
     - medium
     - The precharge takes the lines back before the word line falls, and
       the fall is the same fixed-current ramp as the rise.
     - access bench, excursion at the word-line fall. Outcome: 75 to 94 mV at
       that edge (one-column read deck at ss, tt and ff); open with R15. The
       word line at the read row falls through 50 % 0.35 ns after PRE_N at
       ss, -40 C, so the precharge does hold the lines first; the access
       deck takes its windows on that line.
   * - R17
     - ss, -40 C: the latch pair regenerates before SAE.
     - high
     - Resets with full gate drive hold both latch inputs at VSS until SAE
       and an equaliser ties them two gates longer; the NMOS pair decides
       alone, the PMOS pair joins four gates later. Feed and mirror are
       16 um / 0.26 um, the bleeds 8 um / 2 um, the cascodes 8 um, with VBC
       set between the bleed and the cell current so the mirrors stay
       saturated.
     - offset bench at ss, -40 and 105 C, 30 samples, with the latch input
       difference before SAE printed. Outcome: -0.9 % at -40 C and +0.9 % at
       105 C without mismatch (offset runs, before the output latch was
       enlarged); with mismatch at -40 C the mean is -5.6 % and mean and
       3 sigma span -36.1 to +24.8 % (offset runs of the clean-clone CI run of
       29281a0). The pair no longer regenerates before SAE, but sense_offset
       stays open, listed.
   * - R18
     - tt: the energy margin is nearly used up.
     - medium
     - The read got longer by the loop settling before the precharge release
       and the word-line ramps, and the tails and bleeds grew. The mirror
       branches are not switched off after the decision: cutting them steps
       the mirror drains and kicks the feed gates in the middle of the read.
     - macro bench, read_energy at tt. Outcome: missed, 28.8 pJ from an
       operating point with the extracted column (macro run of the clean-clone
       CI run of 29281a0). The first
       cut's 11.9 pJ was taken before VBN had settled. A one-column deck with
       a supply for each block puts 0.94 pJ a read in each sense stage, 15 pJ
       for sixteen, over the 2.1 ns that SE is high at tt; three attempts are
       in the design notes. read_energy open, listed.
   * - R19
     - CI cannot hold the drawn column, the model and the faults.
     - high
     - The macro and access benches start from an operating point with the
       cells set by .ic instead of a ramped power-up; the macro decks run with
       trapezoidal integration at reltol 2e-4; the access bench drops two
       writes for .ic; the offset search takes six halvings; the macro,
       access and offset decks run with trapezoidal integration at reltol
       2e-4; the circuit fault runs on the loop bench.
     - the clean-clone CI time and the core-minute table in the README.
       Outcome: the clean-clone CI run of 29281a0 took 57.8 minutes on eight
       cores, 444 core-minutes, with the drawn column in the access, macro and
       standby benches and both faults.
   * - C1
     - ss, 10 ns clock high for only 2 ns: the input latches open while WL is
       still high, a second word line rises.
     - high
     - The latches open only while CLK is low and no cycle runs, and every
       enable hangs on the cycle state, never on the level of CLK.
     - control bench, short-clock case. Outcome: one word line a cycle, and
       the address latches reopen 0.75 to 1.14 ns after the word line has
       fallen, at all five corners (control runs); rows word_lines_per_cycle
       and short_clock_latch met.
   * - C2
     - Access and excursion measured only from the disabled state; a write
       leaves one bitline at 0 V and a read leaves the feed gates away from
       VBP.
     - high
     - The access bench reads after a write of the opposite data into another
       word and after a read of the other data, as well as from the disabled
       state, and reports the worst.
     - access bench, reads 2 to 6. Outcome: the case held. In the first cut
       the read after a write of the opposite data returned the old data at
       ss, -40 C. In the second cut every read of every history returns the
       right data at all five corners, with the drawn column (access runs);
       read_access is open at ss, listed.
   * - C3
     - The offset bench could integrate longer than the macro does.
     - medium
     - The offset bench contains the control block and the row decoder, so
       WL, SE and SAE come with their own intervals at the corner.
     - offset bench. Outcome: SAE comes 2.0 ns after the clock edge at ss
       from the control block itself (offset runs).
   * - C4
     - No setup or hold time between the macro and the logic that drives it.
     - medium
     - Setup and hold of A and D are measured on the control block at each
       corner and listed with the pins in the README. CS and WE pass through
       the same latches as A, on the same enable, and were not measured on
       their own. The model's timing checks and the controller's output
       delays come with the model and the flow.
     - setup_hold bench at every corner, table in the README. Outcome: at
       most 0.051 ns of address setup and 0.125 ns of data hold, at ss
       (setup_hold runs); the model and flow parts are listed in
       signoff/pending.
