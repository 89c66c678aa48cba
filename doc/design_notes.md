# Design notes

Each failure met while building the macro, with its cause and its fix. The
drawn clamp loop and the return from standby come first, then the third cut
(start and end of the read, VBP restore, word-line frontier), then the model,
controller and flow, then the second cut (read order, sense stage, latch and
word line), then the first cut. Figures of the third
cut come from `signoff sim` runs of the one-column read (`column_read` of
`signoff/column.toml`, five reads, each after a write of opposite data or a
change of data), on the schematic column unless they say extracted, and from
scratch copies of its deck with more nodes saved; they are not CI runs. Where
a figure gives three values they are ss, tt and ff. Earlier figures of the
one-column read deck were read off a development copy of the column bench
(control block, decoder, bias and one column with its wire estimates) run
with ngspice at the named corner.

## Drawn clamp loop

**The drawn loop had 38 degrees where the schematic had 53.** No bench broke
the loop of the drawn column: the loop bench instantiates the schematic
leaves with 12 fF of wire on each bitline. `bench/loop_drawn.tcl` now copies
the column from the netlist that signoff gives it, moves the gates of the
amplifier input devices (the only devices with a gate on a bitline) to ports
of their own, and breaks each loop there, one side driven at a time, with
the read cell storing 0 and 1 (row clamp_stability_drawn of
`signoff/column.toml`). On the slice of b444994 the worse side, always the
line that carries only the bleed, had 38.5 degrees at ff, 39.3 at sf, 44.9 at
tt, 57.7 at ss and 66.1 at fs, against 52.7 to 82.7 for the schematic
column in the same bench (`signoff sim` runs of loop_drawn, extracted and
with --schematic).

**Taking the loop nodes away from the bitlines did not move the margin.**
The extracted slice had 15 fF from FG to BL, 21 fF from FGB to BL and 14 fF
from X to BLB, all from Metal4 trunks side by side. With the trunks placed
so that FG, FGB, X and XB run only beside supplies, biases and enables, those
couplings fell to 5 fF or less, and the worse side went to 37.5 to 65.7
degrees, no better. Taking the coupling capacitors out of the extracted
netlist of that placement one group at a time (sf, scratch runs) showed why:
without any wiring capacitance the loop has 54.8 degrees, without that of FG and FGB
42.7, without that of X and XB 42.5, and without that of BL and BLB 45.7.
It is the load, about 60 fF of wiring on each bitline and 30 to 50 fF on
each of FG, FGB, X and XB, not the coupling, that takes the margin; the
compensation was sized for the 12 fF of the schematic estimate.

**Moving the latch trunks lost reads at ff.** The first new placement also
moved IN, INB and the latch's own nets. INB then ran beside HDR_N, which
switches as the latch fires, and the one-column read returned the wrong data
in two of five reads at ff. The second placement kept the latch trunks in
their places and moved only those of the sense stage.

**A Miller capacitor sized for the drawn load met the margin and lost the
latch's decision at ff; left out.** A sweep on the extracted netlist of the
first placement at all five corners (scratch runs) gave the worse side
49.9 / 55.1 degrees (sf / ff) with the capacitor 6.5 x 11 um, 51.3 / 59.9 at
6.5 x 12.5 um, and 58.8 / 57.1 at 6.5 x 12.5 um with the nulling resistor
cut from 12 to 10 um; a longer resistor helps ff and costs sf (44.4 degrees
at 14 um), a shorter one the reverse. 6.5 um is the most that the Metal5
frame allows across the slice. With 6.5 x 12.5 um, 10 um and the new trunk
placement (commit 5e73d48) the drawn loop had 56.4 (ff) to 80.9 (ss)
degrees, the one-column read kept 5 of 5 reads at every corner, and the
access runs read every bit, 3.88 ns at ss, -40 C (clean-clone CI run of
5e73d48). But the loop's unity-gain frequency on the bleed-only side at ff
fell from 211 to 231 MHz to 170 to 174 MHz, and in that run the model
bench's column run at ff, the drawn column driven by the control block's
waveforms, no longer decided within the SAE pulse: the latch inputs came
apart by about 130 mV before SAE fell, against the quarter of the supply
that marks the decision, so the model took the whole cycle and missed the
transistors by 476 %. The same deck at ff (scratch runs with each extracted
column swapped in) decides 0.71 ns after SAE with the slice of b444994,
0.83 ns with the new placement and the old capacitor, and 0.82 ns with
6.5 x 11 um and 14 um, but not at all with 6.5 x 9, 11 or 12.5 um and
12 um, or with 12.5 um and 10 um. Every capacitor that gives 45 degrees at
sf slows the loop at ff past the 0.26 ns that the control block leaves
between the word line and SAE there. The circuit and the slice stay those of
b444994, and the drawn loop's row is missed and listed. The schematic loop
bench keeps its 12 fF estimate of bitline wire: with 60 fF, as extracted,
the schematic loop has 42.5 degrees at sf (`signoff sim` run), so the row
that counts is the drawn one. What it needs is a
budget, not a fourth lever: a lighter bitline (the sense stage's rows that
touch BL are spread over 190 um of trunk, against 20 um of array), a faster
feed on the bleed-only side, or SAE later at ff.

**A faster feed on the bleed-only side would spend the offset budget.** The
bleed-only line's margin is set by the feed's transconductance at the bleed
current. Scratch runs of loop_drawn on the extracted netlist of a209c81 with
devices and capacitors edited in the netlist (no new layout, so the wiring of
larger devices is left out), worse side at ff / sf: the bleed at twice its
width 48.8 / 42.8 degrees, with the nulling resistor cut from 12 to 9 um
46.8 / 46.4 (tt 53.1, ss 64.3, fs 73.1), the bleed at 20 um with 9 um
54.3 / 52.9; a bleed switch twice as wide changed nothing; an 18 um resistor
gave 41.2 / 33.5, 24 um 40.9 / 26.7; the wiring on BL and BLB cut to 40 %
42.8 / 41.8, and with that on FG and FGB halved as well 45.2 / 43.2. So only
the bleed current moves sf far enough. Its price, estimated from the
schematic's own mismatch figures and not run: the feed and mirror pair
mismatch is a share of the feed current (1.3 % at 1 sigma each), and the
feed carries cell current plus bleed on one side and the bleed alone on the
other. With the cell current of 33.9 uA at ss, -40 C (offset run) and the
bleed doubled to about 60 uA, the pairs' part of the offset grows from about
3.7 to 5.9 % of the cell current at 1 sigma and the bleed's own from 1.3 to
1.8 %, which takes the mean less 3 sigma from -28.0 % to about -32.5 %,
past the -30 % of the sense_offset row; the read energy would also grow by
about 2 pJ. The bleed was therefore not changed. A margin that holds both
rows needs the feed and mirror pairs larger (less mismatch a unit of
current) without more capacitance on FG, or less capacitance on BL, FG and X
together: the slice's wiring, not one device, is the budget to change.

**Shorter loop trunks alone left the margin where it was.** The slice now
puts the loop rows together under the periphery (tails and nulling
resistors, bleed switches, Miller switches, amplifiers, parks, loads, the
feed and mirror group, the source switches and the hold switches) and the
latch, cascodes, local enables and bleeds below them. The bitline trunks
went from 191 to about 99 um, FG from 131 to 81 um and X from 74 to 34 um,
and the extracted wiring on BL from 78.7 to 47.8 fF (sf) with the first trunk table; with the table now drawn (below) BL has 64.3 fF, BLB 58.6 fF as before, FG 49.0 fF and X 23.4 fF against 38.2 fF. With the Miller
capacitor still 6.5 um square the worse side had 36.9 degrees at sf and
36.4 at ff (`signoff sim` runs of loop_drawn): the loop's unity-gain
frequency rose with the lighter nodes as much as its second pole. Scratch
runs that added 10 fF to BL, FG or X on that netlist moved the margin by
about 1 degree each, so the wiring buys speed and the capacitor buys the
margin back. On the extracted netlist with the capacitor edited (sf / ff,
scratch runs): 6.5 x 8 um 42.4 / 43.0 degrees, 6.5 x 9.5 um 46.8 / 49.1,
6.5 x 10 um 47.6 / 50.9, with the bleed-only unity-gain frequency at ff
209 MHz at 6.5 x 10 um, against 211 to 231 MHz for the slice of b444994,
which read in time at ff, and 170 MHz for the 6.5 x 12.5 um capacitor that
did not. The capacitor is now 6.5 x 10 um.

**Enables beside the bitlines cost reads at ff.** The first trunk table of
the new slice put SE beside BL (8.3 fF) and LS beside BLB (10.1 fF). The
loop met its margin (51.4 degrees at sf), but the one-column read at ff
returned 3 of 5 and its excursion at sf grew from 73 to 122 mV. The table
now drawn was picked by a scratch search that kept the enables, tails and
latch nets away from BL, BLB, FG, FGB and X: 5 of 5 at every corner, 3 of 3
in the wake bench at every corner, and 59.9 mV at sf (`signoff sim` runs).
Two tables from a search that also weighed the mismatch between twins (FG
and FGB, MD and MDB, and so on) did no better. One read 3 of 5 at ff: FGB
stood up to 45 mV below FG before the word line, pushed down at the release,
with FGB beside the BL side's X (9.6 fF) and MD beside SEL_N (14.1 fF)
(scratch run of the ff deck with the loop nodes saved). The other read 5 of
5 with 55.0 mV at sf but lost one read of three in the wake bench at ff and
at the two ff crossings at 1.32 V, and its wake deck stopped with 'timestep
too small' on CLK at ss. When SAE rises at ff, the latch inputs of the drawn
slice are within 3 mV of each other and those of the slice of 741f2bf within
2 mV (scratch runs of the ff deck), so which reads survive at ff depends on
small kicks: the read at ff has little margin, and that is not mended here.

**The redrawn slice costs about 2.9 pJ a read.** In the clean-clone CI run of
6dc13c7 the macro read at tt took 35.83 pJ, against 32.97 pJ in the run of
917f1df; the model's block runs give 38.5 pJ. The rise was not split by
block. Candidates, none measured: the larger Miller capacitors, whose CN
plates follow FG; the enable trunks that now cross the loop rows (SEL_N
127 um against 36 um, SE_N 131 um against 66 um); and the mirror drains'
wiring (47 fF against 16 fF on MD, extracted, sf). The same run took 71.8
minutes and 537 core-minutes against 117.2 and 889 for 117c314, with the
same benches and settings; which decks got cheaper was not measured.

## Return from standby

**A write 0.51 us after IBN returned was lost.** The datasheet asked 0.5 us
after IBN returns before the first read and nothing before a write, and the
model checked the bias on reads only. The wake bench (`bench/wake.sp` in
`signoff/column.toml`: the drawn column, control block, decoder and bias,
with the other fifteen columns' tails and bleeds on VBN as devices, started
from the bias block's own operating point with IBN at 0 and IBN stepped to
10 uA at 10 ns; `signoff sim` runs on the circuit of 5e73d48, whose bias,
decoder and control block are those of b444994) read word 15 right at 0.51 us
after IBN, but the write of a zero over a one at 0.52 us did not take at tt: VBN was 0.381 V against
0.416 V at 1 us, and VBWP, the gate of the word-line rise sources, 0.606 V
against 0.503 V. The final deck on the circuit of b444994 loses the same
write at 0.51 us at tt. Cause: 10 uA charges VBN's decoupling
and the tail and bleed gates of sixteen columns, about 14 pF, in about
0.5 us, and VBWP, mirrored from VBN through its own diode and decoupling,
only starts to fall once VBN is near its level. Fix: the datasheet asks 1 us
before the first access, read or write, and the model's bias check applies
to every cycle; a write before the bias has settled leaves its word unknown.
At 1 us every read, both writes and their read-backs were right at all five
corners on that circuit, with VBWP moving by at most 1.7 mV over the first
three edges and the written word line reaching 1.09 to 1.27 V, and on the
circuit of b444994 as well (`signoff sim` runs of the wake bench). No circuit
change was tried.

**The wake bench stopped on CLK with long steps.** Steps of up to 1 ns for
the idle microsecond stopped with 'timestep too small' on CLK at tt and ss
with trap, lost the operating point at -40 C with trap at reltol 2e-4, and
stopped at tt with gear. The bench keeps the one-column read's 0.1 ns step
limit, at about 10 minutes of CPU a corner. A read that the run never reaches
now counts as wrong. On the circuit of b444994 the operating point at sf
then failed with the one-column read's 1 Tohm shunt, since with IBN off the
bias nodes float too; the deck carries a 1 Gohm shunt (1 nA at 1 V), as the
setup and hold deck does.

**The wake bench took 50 core-minutes of a CI run that ran out of time.** The
CI run of 1c8a9a5 reached its 120 minutes while the macro configuration was
still running. The wake bench's five runs of about 10 minutes of CPU had been
added to the column configuration, which ran before it. A 0.5 ns
step limit alone stopped with 'timestep too small' on CLK in the fourth cycle
at tt, so the trouble lies in the cycles, not in the idle time. Fix: steps of
up to 1 ns, and a source on a node of its own with a corner every 0.1 ns from
4 ns before the first edge, so the cycles keep the 0.1 ns limit or finer.
ngspice runs of the deck at the five corners took 172 to 247 s of CPU against
about 600 s, read all three words right, and gave VBN and VBWP at the three
edges within 0.1 mV of the 0.1 ns deck; the written word line's peak moved by
up to 35 mV (1.096 to 1.261 V against 1.095 to 1.268 V). The two
configurations of `make check` now also run side by side.

**The whole run still takes 117 minutes.** With the cheaper wake deck, the
configurations side by side and the offset search without a parse at each
step, the clean-clone run of 117c314 took 117.2 minutes and 889
core-minutes on an otherwise idle machine, and ended green. The macro runs
start 39 and 59 minutes in, and the 20 part decks then share the eight cores
with the model, control and setup and hold runs at a load of about 23; a part
deck took about 1,650 s of CPU at tt there, against about 1,300 s estimated
from a cut deck on an idle machine. Two more cuts were measured and dropped: a
larger trtol in the macro decks stopped with 'timestep too small' on CLK
(trtol 25 at reltol 5e-4 at ss, sf, fs and ff, trtol 15 at sf) and read the
tt energy 6 % high at trtol 25; and no option of ngspice's operating point
(gmin and source stepping, transient operating point) converged faster than
the default, which spends about 7 s of each offset step and about 70 s of
each macro part deck in gmin stepping. Nodesets on about 250 nodes, among them
the internal nets of the kit's latches in the control block, bring the offset
deck's operating point from 700 iterations to 51, but they were not
committed. Not fixed; next steps: fewer decks side by side in the macro phase,
and a compact set of nodesets for the control block.

**Two crossings fail.** At the crossings (`signoff sim` runs on the circuit of
015e24e) the drawn loop has 35.2 degrees at ff, 1.32 V, -40 C and 41.0 at ff,
1.08 V, 105 C, lower than the 38.5 of the ff corner; why was not looked
into. The one-column read deck gave no result at
ff, 1.32 V, -40 C, where its operating point failed, and at ff with
worst-case passives, where it stopped with 'timestep too small' on CLK in the
first read; on the second cut both crossings read 5 of 5. The cause of the
two deck failures was not looked into (the 1 Gohm shunt that mended the wake
and setup and hold decks was not tried here), so the item stays listed.

## Third cut

**Every window of the read was over its budget.** The one-column read of the
second cut, read 2, put the lines -87 to +65 mV off VCLAMP between SE and the
release (ss), -137 mV on the word-line rise (tt) and -175 mV between SAE and
the precharge closing (ff). The bench now prints the edge times and the low
and high excursion of each of the seven windows of every read, so each change
below was judged window by window.

**The amplifier balanced at VBP made the word-line window worse.** Loads
copied from the feed (16 um / 0.26 um at half the tail, tail built from two
bleed devices) put the diode node within 1 to 4 mV of VBP and the bleed-only
line within 2 mV of VCLAMP at every corner (loop bench), against +19 to
+78 mV before. The DC gain at balance stayed near 10, not 20: with FG only
0.27 to 0.36 V below VCLAMP the VCLAMP-side input device works at the edge of
saturation, and its output conductance equals the loads'. That gain needed a
10 um square Miller capacitor for 60 degrees, and the larger capacitor slowed
the loop's answer to the cell current, so the worst excursion went from
92 / 138 / 176 mV to 124 / 171 / 202 mV. On the cell side the amplifier also
runs out of swing, since FG must sit 140 to 190 mV below VBP there, and the
cell line settled 7 to 40 mV below VCLAMP at DC. Not taken; the second cut's
amplifier stays, with its DC error (the bleed-only line still drifts up to
+59 mV at ss after the release). Tails of 1 to 3 bleeds, pairs of 1.5 to
4.5 um and Miller capacitors of 6.5 to 14 um square were tried, with the same
result within 4 %.

**Bleeds and tails started without priming pulled the held line down.** With
the tails, bleeds and loads all started from SE_N, the bleed and tail drains
started at 0 V, where the long devices sit in triode with a large gate
capacitance on the drain side, and took their charge from the line and
through the amplifier's source node: -244 to -268 mV before SE. Fix: a pulse
from a NOR of SE_N and SE charges both drains from VDD between the two edges
(1.5 um on the bleed drain, 0.5 um on the tail drain, since a larger tail
device lifted the drain above its running level and made the dip deeper).

**A three-stage local delay started the loops too late at ss.** With the slow
SE_N edge at ss it was as slow as the control block's own path to SE, and
the feeds came up after the release (W3 -189 / +124 mV at ss). Fix: START is
one inverter of SE_N inside the stage; SE only opens the parks.

**The amplifier drew its start-up current through the parks.** A 1.2 um
load-switch inverter left the loads off while the tails ran, and the line
fell -116 to -147 mV before SE. Fix: a 6 um / 3 um inverter on START.

**Stronger parks moved the lines after SE.** 10 um parks on FG and X held the
gates through SE_N, but the unbalanced amplifier then moved FG once they
opened (W2 +61 mV, W3 +99 mV at ss). Fix: 4 um parks.

**The amplifier's source node coupled the start into the line.** TN floats up
to 0.68 V (tt) while the tail is off and falls 0.3 to 0.4 V when the tail
starts, through the input device's gate, so the 1 um precharge (about
4.5 kohm at ss) let the line dip -77 / -103 mV (tt / ff) at SE_N. No passive
park of TN was found that does not draw static current from VBP. Fix: the
stiff hold below also holds the lines through the start; with it the window
before SE is -14 to -23 mV.

**A hold with its own slow driver stayed on through the read.** The stiff
hold (6 um switches, six times the precharge, with half-size dummies) first
had its own NOR4 driver, which closes fast and opens through four series
devices. Following the precharge into the read, it had not opened when the
word line rose, took the cell current from the sense stage, and every read
of the one-column deck returned the wrong data. With an inverter driver it
opened in time, but HOLD_N then fell 0.2 ns after PRE_N. Fix: the hold
switches share PRE_N and the dummies PRE with the precharge, driven by an
inv_16 and an inv_8, so the hold is on while idle, through the start until
the release, and again from tap 3, and off for the whole of a write.

**SE falling before the hold let the line rise.** With the hold on its own
slow driver, SE_N rose at tap 3 before the hold was on, the bleeds stopped
one inverter after the feeds, and the feed source node emptied into the line:
+67 mV after the closing (tt). Making SE_N wait for the hold fixed the window
but held SE up to 2.8 ns at tt, as long as before. With the hold on PRE_N,
whose inv_16 closes it within the time SE_N takes to rise through its own
drivers, SE_N rises at tap 3 again: the closing window is -2 to +22 mV at tt
and SE is up 1.84 ns (one-column read), against 2.28 ns in the second cut.

**An SE_N driver with a slower gate put SE after the release.** A nand3_1 for
SE_N_DRIVE, also loaded by the restore chain, delayed SE to 0.85 ns at tt,
after the release at 0.77 ns. Fix: the nand2_2 stays, with a 2-input gate on
its enable, and the restore chain has its own buffer.

**VBP restore.** At each SE fall the cell-side feed gates of sixteen columns
park onto VBP, which the 20 uA replica alone restores in about 11 ns. Eight
replica copies switched on for about 2.5 ns after SE falls (sink switched at
its drain) brought VBP from -83 to -35 mV off its idle level at the read
after a read, and from -42 to -17 mV after a write (16-column scratch deck at
tt). Turning the sinks off before the sources threw +27 mV onto VBP, and the
reverse order -21 mV, so both now switch together. Sixteen copies gave -9 to
-20 mV, but the operating point at ff then failed with "timestep too small",
so eight stay. The parked gates settle onto VBP slowly through the 4 um parks
at mid-rail, which the short pulse does not wait for; a longer, weaker pulse
or less charge dumped at parking is left to try.

**The word-line ramp cannot buy the rise window.** Ramp currents of 1, 0.75
and 0.5 times the present one, each with the SAE chain set so the latch
inputs reach 20 mV, gave rise windows of -59 / -138 / -178, -49 / -120 /
-162 and -33 / -86 / -126 mV, while the read at ss went from 3.8 to 4.8 ns
(schematic). At tt the excursion falls roughly with the ramp current; at ff
the cell line settles about 40 mV low with the full cell current whatever
the ramp. A loop about 3.5 times faster (gm of amplifier and feed over the
feed gate and Miller capacitance) is what the window needs. The same runs
show that the eleven-stage chain puts SAE 0.97 / 0.50 / 0.27 ns after the
word line's 50 % point, so the latch inputs hold only 27 / 15 / 5.5 mV at
SAE; the chain speeds up with the gates while the ramp does not. A ramp at
half current also cut the write pulse at ff so that the word line peaked at
1.0 V and the writes failed.

**The quiet start and the hold cost more than the shorter SE saved.** SE_N
now rises at tap 3, and SE is up 1.84 ns at tt against 2.28 ns, which takes
about 0.16 pJ off each column (one-column read with a supply for each block:
1.06 pJ a column against 1.07 pJ before, after the start has added its share).
But the macro read at tt rose from 29.0 to 33.0 pJ (macro runs through
signoff sim at tt, extracted column). The hold switches and dummies on PRE_N
and PRE, the 16 um feed source switches on SE_N and the start logic add gate
charge on every read, and the VBP restore about 0.9 pJ (32.1 pJ without it).
A tail cut from 80 to 60 uA (9 um in place of 12 um) would save about 1.4 pJ,
but it slowed the loop and the word-line window grew from 95 / 140 to
113 / 164 mV at tt / ff, so it was not taken.

**The setup and hold search lost its operating point at sf.** In the
clean-clone CI run of 917f1df the setup_hold deck stopped at sf with "timestep
too small" in every operating point it tried, so the four setup and hold rows
had no value there. The restore replicas in the bias block leave nodes that
only leakage defines while they are off. Fix: a 1 Gohm shunt on every node of
that deck, as in the loop bench; `signoff sim` runs of the setup_hold bench
then gave values at all five corners, within the datasheet's figures.

**The sense offset came within its limit.** With the new start and end, the
offset runs of the clean-clone CI run of 917f1df gave a mean of -7.7 % and a
mean and 3 sigma of -28.0 to +12.7 % at ss, -40 C (30 samples), and -23.9 to
+7.3 % at 105 C, against 30 %. Nothing in the latch or the offset deck changed;
the start no longer leaves the feed gates and the lines off their levels when
the word line rises, which is the likely cause. The row left the open list.

**The slice script divided integers.** A 3 um device in two fingers was
drawn as two 1 um fingers, and LVS caught W=2 against 3; the capacitor width
had the same fault. Fix: the finger and capacitor sizes are computed in
floating point, and the script removes the old GDS first, so a script that
stops on an error cannot leave a stale slice behind for make.

**The new start nets ran beside the amplifier nodes.** START and PRIME trunks
pass about 50 um beside X, XB and FGB (8 to 10.5 fF each); moving those
couplings to ground in a scratch deck changed the SE window by about 18 mV
at tt (extracted). Not moved yet.

**The extracted column's operating point failed at ss.** With the new start
devices the sense nodes that only leakage defines while SE is low left the
operating point without a solution at ss; the schematic converged. Fix: the
one-column deck carries a 1 Tohm shunt on every node, as the configuration
of the macro already does.

## Model, controller and flow

**The latch decision came after Q at ff.** The model's column run first took
the latch decision where its inputs were half the supply apart. At ff the
output stage had switched Q before that, and the decision-to-Q figure read
-0.21 ns (model run at ff). The decision is now taken where the inputs are a
quarter of the supply apart, which comes before Q at tt, ss, sf and fs. Not
fixed at ff: Q still crosses 0.10 ns before that point there, so the
decision-to-Q segment reads negative at ff. The model's access is the sum of
the segments, CLK to Q, and does not depend on where the decision is taken.

**A misread voided the model bench.** With the planted SAE-driver fault the
transistor read never crossed, and the bench stopped on the failed measure
instead of printing a figure. Fix: as in the access bench, a read that is
wrong at the end of its cycle or never crosses takes the whole 10 ns cycle,
in the column run and in the transistor read, so the model's access moves and
the row sees it.

**Zero-delay logic broke the model's hold checks.** The controller's
flip-flops moved A and D at the very edge that the model samples, so every
cycle read as a hold violation. Fix: both testbenches put 0.3 ns between the
controller and the macro pins, about a flip-flop's clock-to-Q on the slow
Liberty. The flow times the real paths.

**The first read came before the bias had settled.** The model returns X for
reads within 0.5 us of IBN rising, and the first March read came at about
200 ns. Fix: the testbenches release reset 600 ns after IBN rises.

**Single stuck cells passed three wrong controllers.** In a throw-away copy, a
controller that stored the wrong element's address, one that kept the last
failure instead of the first, and one that raised done a cycle before its
last compare all reported a single stuck cell correctly. Fix: the bench adds
two stuck cells at different words and single flips of a bit as the last
element starts at words 7 and 15, each with its expected first failing
address; all three wrong copies then failed.

**Hold margin from the clock tree.** Output delays written against the ideal
clock count the controller's clock-tree delay as free hold margin on A and D.
Fix: the flow's constraints take the port budgets from the mean clock arrival
at the registers (the procedures installed beside signoff), so the datasheet's
holds are met on real paths (worst 0.099 ns of slack at the fast corner, on CS
against the datasheet's 0.07 ns).

**CI past its 60 minutes.** The model bench (five runs, each with a whole-macro
read), the setup and hold rows, the flow and two more faults took the
clean-clone CI from 57.8 minutes to 73.9 minutes (run of 3660e3a, with other
work on the machine). In the run of 839a39a, on an otherwise idle machine,
signoff started three of the five macro runs about 30 minutes in and the last
two about 45 minutes in, after the other benches, and the run took 84.9
minutes and 628 core-minutes. The macro's part decks with the extracted column cost
about 920 to 1,050 s of CPU each. Three cuts were kept (control on KLU, offset at reltol 3e-4, the
macro's non-typical corners at 5e-4) and two were measured and dropped
(the macro at ngspice's default reltol stopped with 'timestep too small' on
CLK at ss, sf and fs; the access decks at 3e-4 cost the same CPU and read
34 ps more). Not fixed: the next steps are to start the macro runs first and
to cut the macro's CPU a part, and the item is listed in signoff/pending.

## Second cut

**The precharge released the bitlines before the loops started.** PRE_N rose
about 0.35 ns after CLK and SE only at 0.5 ns at ss, so the loops started on
floating lines. Fix: SE first, the precharge releases at tap 0 of the delay
chain once the loops have settled against the held lines, the word line rises
at tap 1; at the end the precharge takes the lines back at tap 3, the word line
falls at tap 3b and SE falls with the end of the cycle.

**A write dragged VBP and the parked gates.** The Miller capacitors of 16
columns coupled the write swing into the parked feed gates and VBP (0.15 V at
ss). Fix: a PMOS switch at the bitline end of each Miller capacitor, open while
SE is low, with that plate parked at VCLAMP; VBP now comes from a replica feed
whose drain a VBC cascode holds at the clamp level, at the bleed current.

**The latch pair regenerated before SAE.** Fix: the latch inputs are held at
VSS by NMOS resets and an equaliser whose gates see the full supply until SAE.
The NMOS pair decides on the mirror currents after SAE, the PMOS pair joins
later, and an output latch samples on a local enable and holds Q.

**Systematic offset of +29 % after the latch change.** The offset deck at ss
(no mismatch) tied at 1.29 cell currents. The sampling inverter loaded INB
only, and SAE came right at the end of the new word-line ramp. Fix: a dummy
inverter on IN and two more delay stages before SAE; the same deck then read
+0.9 %.

**The mirrors worked in triode at ss, -40 C.** The cell-side mirror drain sat
80 mV above the clamp level (offset deck at ss), because the 4 um cascode's
source moved with its current and VBC was set at the bleed current. With
mismatch, 2 of 8 samples tied beyond 38 %. Fix: an 8 um cascode and VBC set
at 30 uA, between the bleed and the cell current; the mirror drains then sat
within 42 mV of the clamp level.

**The PMOS pair of the latch decided on its own mismatch.** It joined two gates
after the resets let go, before the NMOS pair had built a difference, and its
current mismatch outweighed the input difference (one sample tied at +33 %).
Fix: four gates of delay before the header and a 0.26 um PMOS pair; the same
sample then tied at +22 %, and the remaining spread came from the feed and
mirror pairs and the bleeds (2 uA between the mirror outputs at a ratio of 1,
measured with ammeters at the latch inputs). Fix: 16 um / 0.26 um feeds and
mirrors and 8 um / 2 um bleeds.

**Phase margin fell to 40 degrees at ff.** The Miller switch, a 60 uA tail and
then the larger feed moved the bleed-side pole. Fix: a 20 uA bleed and a
6.5 um square Miller capacitor; the loop bench then read at least 53.7 degrees
(sf, bleed-only side).

**The feed gates jumped when SE_N fell.** The amplifier loads pulled FG up
before the tails ran, and the rising feed sources kicked it through Cgs, so FG
stood 65 to 100 mV above VBP at SE and the bleed pulled the held line down.
Fix: the loads take their source from a local inverter of SE, and SE follows
SE_N by two more gates. The kick is smaller (FG about 50 to 65 mV above VBP
at ff) but not gone.

**The drawn column read only ones.** Extracted, the column read 2 of 5 at
every corner (column_read runs). The local timing inverters of the latch were
0.6 um / 0.3 um and drive tens of um of wire in the slice, so SAE_D came
0.6 ns after SAE and the output latch was enabled only as SAE fell. Fix:
2 um / 1 um inverters and wider NAND and NOR gates; the column then read 5 of
5 at all five corners extracted.

**A run from an operating point started in the middle of a cycle.** At fs
the column deck's operating point left the control block busy, so the first
clock edge was lost and the first write never happened. Fix: nodesets on tap 0,
tap 3b, PRE_N, SE_N and WDE as well, and the first edge 10 ns after the start.

**The control bench lost its word lines.** With the word line now driven from
the IBN reference, the control bench's power-up left VBN and VBWP unsettled
for the first cycles. VBN was fixed by switching IBN on before the supply
ramp, as the SoC's reference would be. VBWP followed VDD up through the
source gates and took over 30 ns to come down on 10 uA. Fix: 2.2 pF of
decoupling from VBWP to VSS, so VBWP starts low and the diode pulls it up
within a few ns. The control rows are met at all five corners again (control
runs).

**Sense offset, three attempts.** Attempt 1 is the first cut (the latch pair
regenerating before SAE). Attempt 2, wide cascodes with VBC between the bleed
and the cell current and the PMOS pair joining four gates after the resets:
8 samples at ss, -40 C spread from -14 to +25 %. Attempt 3, the equaliser
released two gates after the resets and 16 um / 0.26 um feeds and mirrors:
30 samples at -40 C give a mean of -0.8 % and a 3 sigma span of -33.0 to
+31.5 % (offset run at ss with mismatch). In the one sample rerun with
ammeters at the latch inputs (+19.7 %), the mirror currents differed by 5.9 %
of the cell current at a ratio of 1, and the latch's own decision made up the
rest. A larger NMOS pair (3 um / 0.8 um) or 0.26 um cascodes did not bring
that sample below +10 % (two ratios tried). The row stays open.

**Read energy was never met.** The first cut's 11.9 pJ came from a macro run
that started its reads 300 ns after a ramped power-up, while VBN was still
about 80 mV below its settled value (0.341 V against 0.419 V at the first
read, measured on this cut's netlist), so the tails, bleeds and replicas ran
short of current. From an operating point this cut reads 28.5 pJ at tt
(macro run at tt, extracted column). The one-column read deck puts about
1.5 pJ in each column and 4.4 pJ in the control block, its enable drivers and
the bias. Two experiments on that deck: 40 uA tails save 0.18 pJ a column,
and ending the cycle one delay cell sooner saves 0.03 pJ. Neither comes near
the 13.5 pJ that the row needs, so it stays open.

**The access runs of the CI run were voided by an empty window.** The access
deck prints the excursion between the precharge taking the lines back and the
word line falling, with the word-line edge taken on WLEN. WLEN falls one gate
after tap 3 while PRE_N drives its larger load, so at some reads WLEN fell
before PRE_N was back at 50 % and that window was empty; signoff voids a run
whose measure reads exactly 0. A first fix gave each window at least 10 ps;
with trap integration that window held no time point at tt and the run was
void again. Fix: the windows are now taken on the read row's word line
itself. Its 80 uA ramp puts its 50 % point 0.35 ns after PRE_N's at ss,
-40 C (rerun of the access deck of the CI run of 5c14b5e, one read), so the
precharge does hold the lines before the word line falls, and every window
has values at all five corners (access runs of the clean-clone CI run of 29281a0).

**Parked gates stand off VBP after a read.** The access deck compared each
parked feed gate with the same gate just before the release, where the loop
runs against the precharge, and printed 107 to 145 mV at every corner (CI run
of 5c14b5e). That is not the bleed point. Compared with VBP before the first
read, the gates stand 6 to 12 mV off at the first read and 29 to 121 mV off
at every later one (access runs of the clean-clone CI run of 29281a0, worst at fs), against the
20 mV the architecture asks. The cause is the read itself, not the write:
when SE falls, 32 feed gates of about 140 fF each (feed, mirror and the
Miller capacitor behind its nulling resistor) are parked at their operating
points onto VBP, which moves to their average, and the replica restores it on
its 20 uA in about 11 ns, longer than the 10 ns cycle. A decoupling
capacitor would need five times the gates' 4.5 pF. Attempt 1, the replica
four times wider at four times the bleed (80 uA): at fs the gates stood 8 to
26 mV off after the idle cycle and the writes but still 62 mV off at a read
that follows a read (access run at fs), for 0.7 pJ more a cycle; not
adopted. Attempt 2, amplifier loads of 2 um in place of 4 um, to move each
amplifier's balanced output toward the bleed point: the loop lost its unity
crossing at ss and fs (loop runs); not adopted. Attempt 3: SE_N rose before
SE fell, so for three gates the NMOS park switches tied the gates to VBP
while the tails still ran and 32 amplifiers drove VBP. A control block that
lowers SE first and raises SE_N only once SE is low (nand2 gates in the SE_N
and SE paths) cut the worst gate from 121 to 107 mV at fs and from 76 to
61 mV at ss, -40 C. But the nand2 gates slowed the start of the read: in the
clean-clone CI run of c233012 SE reached 50 % at 1.24 ns at ss, -40 C, after
the precharge release at 1.14 ns, and likewise at tt and ff, so the loops
started on released lines; the read energy fell to 27.2 pJ as SE rose
later, and the SE fall at ff moved the line 95 mV. Reverted;
a gate path as fast as the old one at the start is still to be drawn up.
Open, listed.

**Read access with the drawn column, four attempts.** The clean-clone run of
5c14b5e read 4.12 ns at ss, -40 C against 3.5 ns, with SAE at 2.78 ns and Q
1.3 ns later. A rerun of that run's deck at one read, with the latch nodes
saved, put 0.45 ns in charging both latch inputs from VSS to the NMOS
threshold on the mirror currents, 0.4 ns in regeneration near 0.5 V, where
both pairs have little drive at 1.08 V and -40 C, and 0.3 ns in the output
latch, whose sampling stacks were 0.6 / 0.3 um and its Q driver 1.2 / 0.6 um.
Attempt 1, sampling stacks 2 / 1 um (the dummy on IN to match) and a 2.4 /
1.2 um Q driver: 3.89 ns at -40 C and 105 C (access runs of the clean-clone CI run of 29281a0),
adopted. Attempt 2, SAE two stages sooner: 3.75 ns, but SAE then comes before
the loops settle after the word-line ramp, so the difference to decide on is
smaller, and three offset samples at ss, -40 C spread to -14.1 and +10.3 %
against -6.6 and +2.8 % (offset runs); not adopted. Attempt 3, the IN and
INB trunks apart, which took their coupling from 10.9 fF to 1.6 fF: 3.87 ns
with the inputs' wiring then 19 and 30 fF, unequal; not adopted. Attempt 4,
resets to a diode level near the NMOS threshold in place of VSS, so that the
inputs start near the trip point: the NMOS resets, their sources at 0.42 V,
lost their gate drive to the body effect, the pair regenerated before SAE,
and the schematic column read 2 of 5 at ss; not adopted. The row stays open
at 3.89 ns. A reset to any mid level loses its drive at 1.08 V and -40 C,
NMOS or PMOS, so what is left is less capacitance on the latch inputs (their
wiring is 25 to 28 fF of about 45 fF, over a 49 um trunk from the cascodes to
the output latch) or a comparator that does not start from VSS.

**Sense offset moved with the output latch.** With the sampling stage and
its dummy enlarged (read access, attempt 1), the offset at ss, -40 C over 30
samples has a mean of -5.6 % and a span of -36.1 to +24.8 %, against -0.8 %
and -33.0 to +31.5 % before (offset runs of the clean-clone CI runs of
29281a0 and 5c14b5e); at 105 C -29.4 to +13.4 %. Every sample now ties; the
two that stopped in their operating point before do not. The dummy on IN is a
plain inverter while the sampling stage on INB is clocked, so with larger
devices their loads on the two inputs may differ while the inputs rise; a
clocked dummy that copies the sampling stage is the next step, not yet run.

**Feed source switch and mirror drain at ss, -40 C, found, not fixed.** The
offset deck's waveforms at ss, -40 C (one mismatch sample, cell alone, just
before SAE) show the feed source switch dropping 71 mV, against the 20 mV it
was sized for, with cell and bleed current in both feed and mirror; the feed
then has 0.20 V across it and the mirror, whose drain the cascode holds 51 mV
above the clamp level, only 0.13 V. Over the 30 samples the mirror drains
stand 34 to 51 mV off the clamp level at SAE (offset runs of the clean-clone
CI run of 29281a0), against the 25 mV the cascode was sized for. Feed and
mirror so see different drain voltages, which adds to the offset. The
schematic comments now give these figures; a wider source switch and VBC set
for the cell current are the next steps, not yet run.

**Read energy, three attempts and the share of each block.** A one-column
read deck at tt with a supply for each block (control, bias, decoder, sense
stage, latch, precharge, write driver, cells) reads, per 10 ns read cycle:
4.1 pJ in the control block and its enable drivers with the estimated loads
of 15 more columns, 0.68 pJ in the bias (57 uA static), 0.32 pJ in the
decoder, 0.40 pJ from VCLAMP (0.29 pJ of it the 30 uA VBC diode), and per
column 0.94 pJ in the sense stage and 0.13 pJ in the latch. The sixteen sense
stages alone take 15 pJ: about 370 uA a column (two 60 uA tails, two 20 uA
bleeds, their mirrored copies and the cell current, fed and mirrored) over
the 2.1 ns that SE is high at tt. Attempt 3, SAE two stages sooner, which
shortens SE as well: 0.88 pJ a column, 1 pJ less over the macro, not adopted
for the offset it costs (see read access). Halving the tails or the SE time
would meet the row only by giving up the loop's crossover, which the
excursion already lacks, or the settling before SAE, which the offset needs.
The row stays open at 28.8 pJ (macro run of the clean-clone CI run of 29281a0, extracted column).

**Bitline excursion, three attempts.** Attempt 1, the new read order with the
larger feed (12 um / 0.26 um): 126 mV at ss, 226 mV at tt, 340 mV at ff,
worst just after the word line rises; the amplifier slews FG at 0.35 to
1.3 V/ns and FG must move about 0.25 V while the cell draws 45 to 100 uA from
a 30 fF line. Attempt 2, a word line that rises and falls at a fixed 80 uA
from the IBN reference (about 0.5 ns at every corner): 104, 172 and 240 mV.
Attempt 3, a smaller feed (8 um / 0.18 um), a 60 uA tail, a 20 uA bleed and
SE two gates after SE_N: 53 to 60 mV at ss, 105 mV at tt and 158 mV at ff.
The sizes that the offset then needed (16 um / 0.26 um feeds) raised it again
to 85, 124 and 169 mV. The floor is the slew of the amplifier into a feed
gate sized for matching, so the row stays open with these figures.

## First cut

## Sense stage

**Clamp amplifier latched up at SE.** In the first draft the bitline rose 120 mV above VCLAMP just after SE and stayed there. The amplifier's diode node X floated up toward VDD while SE was low, so for the first 100 ps only the VCLAMP-side input device pulled on FG. FG dipped, the feed turned hard on and the bitline rose beyond the input pair's common-mode range, where the BL-side device enters triode and the loop loses its gain. Fix: X is parked at VBP together with FG, and the PMOS loads take their source from a switched node, so the amplifier starts balanced.

**Parking X pumped current into VBP.** Parking the diode node while its PMOS load stayed on VDD let 32 diodes push about 15 uA each into the VBP replica, which rose from 0.70 V to 0.82 V. Fix: the load source switch (MSL) above, which also removes that idle current.

**Feed too small for the typical cell current.** With a 2 um / 0.26 um feed the cell-side gate had to fall to 0.31 V at tt, the feed left saturation and the bitline sat 150 mV below the clamp. Fix: 6 um / 0.13 um feed and mirror, which keep the overdrive under the 0.23 V across the feed up to the ff cell current.

**Two-pole loop unstable, then slow.** With no compensation the loop had -13 degrees of phase margin. A series RC from FG to VDD made it stable but put a slow doublet in the step response: the bitline fell 300 mV at word-line rise and took 0.8 ns to recover. Fix: Miller compensation from BL to FG (cap_cmim with an rppd nulling resistor) and a bleed raised from 5 uA to 15 uA, which brings the bleed-only side from 22 to about 50 degrees at tt.

**Bias draft left VBN open.** The first bias subcircuit had IBN and VBN as separate ports with nothing between them, so every tail and bleed saw a floating gate. Fix: the IBN pin is the diode's gate and drain, VBN.

**Latch pair decided before SAE.** With a cell on BL and a copy of its current on BLB, the offset deck at ss, 1.08 V, -40 C needed 1.49 times the cell current on BLB to tie (offset run, no mismatch). Before SAE IN and INB stood 0.43 V apart with equal currents: the 1 um equaliser, whose gate sees only 0.4 to 0.6 V over the pair's common mode, was too weak to hold the cross-coupled pair as two diodes, so the pair latched during the word-line rise and kept that state. Fix: a 4 um equaliser, which brings the tie to 1.05 cell currents in the same run. The pair still leans up to 0.3 V toward the larger current before SAE, so it still regenerates slowly while the word line is up; a pair that integrates only the difference is the next step.

**Bitline excursion at the word-line edge.** After the SE fix below, the access run at tt (three temperatures) still reads 128 to 188 mV, worst 0.87 to 0.97 ns after the clock edge, which is just after the word line rises. In the one-column offset deck at ss the same edge takes the cell's bitline 83 mV below the clamp, and the SE edge still moves both bitlines +49 and -64 mV. Slowing the word line at the cell by an RC of 0.2 ns and 0.4 ns in that deck gave 60 and 41 mV at the edge, at 0.16 and 0.30 ns more delay; that was not adopted, because the SE edge alone still exceeds the budget. The row stays open, with these figures, in the open list.

**Latch decided on its own mismatch at -40 C.** With mismatch (30 fixed-seed samples, offset run at ss, 1.08 V), the tie at 105 C spans -32 to +66 % of the cell current, but at -40 C 26 of 30 samples tie beyond 75 % either way and in one the cell alone reads as a 1. The 4 um equaliser holds the pair near balance only without mismatch: at -40 C its gate overdrive over the pair's common mode is small, the cross-coupled NMOS pair still regenerates while the word line is up, and it settles on its own offset. Not fixed yet: the pair needs a reset that holds both inputs, or a latch that integrates only the difference, until SAE.

**Read after a write misread at ss, -40 C.** In the access run at ss, -40 C, the read of word 15 that follows a write of ones into word 13 returned the data of the read before it. SE now rises one gate after SE_N, so the word line follows SE by about 0.45 ns at that corner, and the start-up dip of BLB (-165 mV, against -50 mV on BL) was still recovering when the word line rose. The BLB feed's recovery current beat the cell current on BL, and the latch pair, which regenerates before SAE, took the wrong side. The feed gates are parked at VBP, a diode-connected replica with its drain at its gate, while a working feed has only about 0.2 V across it, so each loop starts away from its operating point: in the offset deck at ss the waveforms show FG falling 0.1 to 0.17 V below VBP after SE, and the bitline falling with it through the Miller capacitor. Not fixed yet; the next cut parks the feed gates at a replica with the feed's own drain voltage and keeps the word line until the loops have settled.

## Control

**Feeds drained their bitlines at SE.** Both bitlines of the offset deck fell from 0.83 V to 0.45 V in the 0.4 ns after SE rose at ss, 1.08 V, -40 C, before any word line rose, and the access runs read excursions over 200 mV. SE_N, which turns on the sources of the feeds and amplifier loads, drives about 45 fF a column and took 0.7 ns to fall behind one inv_8, while SE started the tails and bleeds at once. The tails pulled FG down with the load sources still off, so each feed, fully on with its source near 0.6 V, drained its bitline into that source. Fix: two inv_16 drive SE_N, and SE is taken from SE_N, so the sources are on before the tails start. The start-up dip fell to 63 mV in the same deck.

## Array

**Minimum precharge restored too slowly.** A 0.15 um precharge PMOS is about 30 kohm at ss, so a written bitline took 3 ns to come back within 5 mV of VCLAMP against a 1.5 ns target. Fix: 1.0 um switches. The equaliser stays minimum, since it does not speed the final approach, and the dummies are 0.6 um, about half of switch plus equaliser.

**Write-margin flip detected too early.** The first write-margin deck took the flip where Q - QB changes sign, which happens before the cell regenerates. Fix: the flip is where Q - QB passes the opposite half supply.

**Lost SNM lobe read as a small positive margin.** The square search first looked past the far stable point. Fix: each lobe is searched on its own side of the rotated axis, so a monostable cell reads negative.

**Cell current ratio from ff to ss.** No sizing brought the ff current under 2.5 times the ss current at 105 C (2.58 to 2.67 for pull-downs of 0.2 to 0.5 um and access lengths of 0.13 to 0.2 um). The ratio is set by process and supply. The 0.4 um pull-down gives 2.47 against ss at -40 C.

## Macro runs

**Operating point at power-up did not converge.** The first pilot spent over eight minutes in gmin stepping at t = 0 with every supply at 0 V. Fix: the macro, access and standby runs start from 0 V with `uic`, which is the true state of a macro before power-up.

**Timestep too small during the supply ramp.** With ngspice's default tolerance the pilot stopped at 6 ns, during the VDD ramp. Fix: `reltol=1e-4` with Gear integration for every run.

**Access bench stuck in the operating point.** Starting the whole macro from an operating point left 256 symmetric cells balanced between their states, and source stepping did not finish. Fix: the access bench powers up like the macro bench and waits 300 ns for VBN before its first cycle.

**Timestep failure on CLK during the power-up ramp.** One of the four macro decks at tt (words 12 to 15) stopped at 5.6 ns, with VDD near 0.68 V, with 'timestep too small' on CLK, after the SE drivers were changed. The same deck ran through with a 1 Tohm shunt on every node, with a 1 fF load on CLK, or with a 0.2 ns step limit. Fix: `rshunt=1e12` in the options of every run, which adds about 1 pA a node and leaves the circuit as it is.

## Benches

**Standby bench measured the clock and hung.** The first standby deck kept the clock running with CS low, and at ff its operating point of the whole macro with IBN off was still in gmin stepping when the 30-minute limit ended the run. Started with `uic` instead, it read 58 uA, most of it the control block's charge at each clock edge, while the supply current read 6.7 to 8.0 uA at 20, 30 and 40 ns. Fix: the standby schedule stops the clock (op hold) as the SoC does in standby, and the run starts from the cells' .ic with `uic`; it reads 7.2 uA at ff (standby run at ff).

**Offset reference stronger than a cell while the word line rose.** The first offset deck drew its searched current from BLB as a fixed current scaled by the word-line voltage. During the word-line rise and the first loop response that source took more charge from BLB than a cell takes from BL, so the tie came at 0.72 of the cell current and the offset read -28.5 % at ss (offset run at ss, 1.08 V, -40 C, no mismatch). Fix: the reference on BLB is the cell's own current, measured on BL and scaled by the searched ratio, so both sides see the same edges and a perfect stage ties at a ratio of 1.
