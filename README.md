# heath-clamp

heath-clamp is a 256-bit single-port 6T SRAM macro, 16 words of 16 bits, for a microcontroller on IHP SG13G2. It reads in current mode: every bitline is held 250 mV below VDD by a regulated clamp-mirror, and the difference of the two bitline currents, copied into a latch comparator, decides the bit. The bitlines hardly move, so the read time barely depends on their capacitance. The analog blocks use sg13_lv devices and the control uses the kit's sg13g2_stdcell cells. It works from 1.08 to 1.32 V and from -40 to 105 C.

This is the second cut. The read now starts the clamp loops against bitlines that the precharge still holds, releases them, and only then ramps the word line at a fixed current from the IBN reference. The latch comparator holds its inputs at VSS until SAE and decides on the difference of the mirror currents after it. The column slice is drawn by a Magic script (`layout/column.tcl`), clean in DRC and LVS, and the access, macro and standby benches simulate its extracted netlist. The macro writes and reads all 1024 bits at all five corners with the drawn column, every read of the access bench returns the right data at every corner, the drawn column alone reads correctly at all five corners, and the clamp loop keeps at least 53 degrees of phase margin.

Four binding rows are missed, each listed in `signoff/pending` with its figure and at least three recorded attempts: the bitline excursion (89.6 to 167.7 mV, extracted, against 60 mV), the sense offset at ss, -40 C (mean and 3 sigma from -36.1 to +24.8 % against 30 %), the read access at ss with the drawn column (3.89 ns against 3.5 ns) and the read energy (28.8 pJ against 15 pJ). The parked feed gates also stand up to 121 mV off VBP at a read that follows a read, against the 20 mV that the architecture asks; that is listed too. `doc/design_notes.md` gives the attempts made on each and what limits them.

```
  CLK CS WE A[3:0]                         D[15:0]
        |                                     |
  +-----v------+  WL[15:0]  +-----------------v-----------------+
  |  control   |--+-------->|  bitcell array, 16 x 16          |
  | (stdcells) |  |  row    |  one BL/BLB pair per data bit     |
  +-----+------+  | decoder +-----------------------------------+
        |         +-------->|  precharge + write driver   x16   |
        | PRE_N SE WDE SAE  |  clamp-mirror sense stage   x16   |<-- VCLAMP, IBN
        +------------------>|  latch comparator + output  x16   |
                            +-----------------+-----------------+
                                              v Q[15:0]
```

## Results

From the whole run of `.ci/run` on a clean clone of commit 29281a0 (2026-12-26, eight threads, with an empty HOME and `../shared` beside it), the `spec/table.md` of each configuration as written. Both ended SIGNOFF OPEN: everything that failed is in `signoff/pending`. signoff labels the macro rows "on the schematic" because the control block, decoder and bias are schematics; the access, macro and standby benches held the extracted column. The circuits, benches and configurations of the current commit are those of 29281a0; a later run of commit c233012 tried another end of the read, which was reverted (design notes).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Read access, clock edge to valid data, slow corner, 1.08 V, worse of -40 and 105 C, extracted | at most 3.5 | 3.8904 | ns | ss temp=-40 | 3.8887 | 3.8904 | missed on the schematic |
| Excursion of either bitline from the clamp level during a read, extracted | at most 60 | 167.7 | mV | fs | 89.577 | 167.7 | missed on the schematic |
| Sense input-referred current offset, mean and 3 sigma under mismatch, untrimmed, share of the cell read current, schematic | at least -30, at most 30 | -36.069 | % | ss temp=-40, 3sigma of 30 samples | -36.069 | 24.819 | missed on the schematic |
| Read static noise margin, mean minus 3 sigma, bitlines at the clamp level, schematic | at least 60 | 141.2 | mV | fs, 3sigma of 30 samples | 141.2 | 296.78 | met on the schematic |
| Write margin by word-line sweep, mean minus 3 sigma, schematic | at least 100 | 143.81 | mV | sf, 3sigma of 30 samples | 143.81 | 532.66 | met on the schematic |
| Energy per 16-bit read, typical, 1.2 V, 27 C, transistors | at most 15 | 28.77 | pJ | tt | 28.77 | 28.77 | missed on the schematic |
| Model access time against the extracted transistors, absolute error | at most 15 |  | % |  |  |  | not measured |
| Checkerboard and complement written to every word, each word read twice: bits read correctly of 1024, typical | at least 1024 | 1024 |  | tt | 1024 | 1024 | met on the schematic |
| Checkerboard and complement written to every word, each word read twice: bits read correctly of 1024 | at least 1024 | 1024 |  | tt | 1024 | 1024 | met on the schematic |
| Phase margin of the clamp loop with its bitline load, worse of the cell-current and bleed-only sides | at least 45 | 53.743 | deg | sf | 53.743 | 82.949 | met on the schematic |
| Self-checking bench of the March C- controller around the macro model: failed checks | at most 0 |  |  |  |  |  | not measured |
| Read and write operations of one March C- pass over 16 words | at least 160 |  |  |  |  |  | not measured |
| Outputs of the March C- controller left unknown after reset, Icarus | at most 0 |  |  |  |  |  | not measured |
| Routing violations of the March C- controller after the stock OpenROAD flow | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack of the March C- controller, slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the March C- controller, slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst setup slack of the March C- controller, fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the March C- controller, fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Macro standby leakage, fast, 1.32 V, 105 C | at most 5 | 21.255 | uA | ff | 21.255 | 21.255 | missed on the schematic (stretch) |
| Read access at slow, worse of -40 and 105 C, extracted, stretch | at most 2.5 | 3.8904 | ns | ss temp=-40 | 3.8887 | 3.8904 | missed on the schematic (stretch) |
| Word lines raised other than the addressed one, or the addressed one missing, over six cycles that include a 2 ns clock high phase with the address moved while the word line is up | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Address latch reopening after the word line has fallen, clock high for 2 ns | at least 0 | 0.579 | ns | tt | 0.579 | 1.0448 | met on the schematic |
| Enables raised out of turn: sense in a write, any enable while deselected, the write driver in a read | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Enables or word lines raised after power-up before the first clock edge | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |

The drawn column alone (`signoff/column.toml`): DRC, LVS and extraction pass, and the planted spacing fault is caught.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Reads of the drawn column alone that return the written data, of 5, each after a write of the opposite data or a change of data | at least 5 | 5 |  | tt | 5 | 5 | met |
| Excursion of either bitline from the clamp level over a read cycle of the column alone, extracted | at most 60 | 161.63 | mV | ff | 90.712 | 161.63 | missed |

Rows marked not measured belong to the model, the controller and its flow, which are not built yet. Every read of the access bench returned the right data at every corner; its runs printed the access time and the excursion as follows (access runs of that CI run).

| Corner | Access, ns | Excursion, mV |
|---|---|---|
| ss, 1.08 V, -40 C | 3.89 | 159.5 |
| ss, 1.08 V, 105 C | 3.89 | 157.2 |
| tt, 1.2 V, 27 C | 2.45 | 141.0 |
| ff, 1.32 V, 105 C | 1.91 | 143.4 |
| sf, 1.08 V, -40 C | 3.10 | 89.6 |
| fs, 1.08 V, 105 C | 3.14 | 167.7 |

All 60 offset runs gave a value: at ss, -40 C the mean is -5.6 % and the mean and 3 sigma span -36.1 to +24.8 %, at 105 C -8.0 % and -29.4 to +13.4 % (offset runs of that CI run).

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | input | Rising edge starts a self-timed cycle |
| CS | input | Chip select, high active |
| WE | input | High for a write, low for a read |
| A[3:0] | input | Word address |
| D[15:0] | input | Write data |
| Q[15:0] | output | Read data, held until the next read |
| VCLAMP | analog input | Clamp level, VDD - 0.25 V, from the SoC's reference |
| IBN | analog input | 10 uA sunk into the bias diode; may be off in standby |
| VDD, VSS | supply | 1.08 to 1.32 V |

A, CS, WE and D are held in latches that are transparent only while CLK is low and no cycle is running, so they are sampled at the rising edge of CLK and stay closed until the cycle has ended, however short the high phase of the clock. After IBN returns from standby, VBN needs about 0.5 us before the first read.

Setup and hold at the rising edge of CLK, in ns, from the setup_hold run at each corner on the schematic (searches of 8 halvings, in steps of 6 ps for setup and 8 ps for hold, each figure the safe end of its search; times between the 50 % points of the source edges, every pin behind 1 kohm with 50 ps edges). A negative setup means that the pin may still change that long after the edge. CS and WE pass through the same latches as A, on the same enable, and were not measured on their own.

| Corner | A setup | A hold | D setup | D hold |
|---|---|---|---|---|
| tt, 1.2 V, 27 C | 0.027 | 0.047 | -0.008 | 0.086 |
| ss, 1.08 V, -40 C | 0.051 | 0.055 | 0.004 | 0.125 |
| ff, 1.32 V, 105 C | 0.010 | 0.039 | -0.014 | 0.070 |
| sf, 1.08 V, -40 C | 0.021 | 0.055 | -0.014 | 0.117 |
| fs, 1.08 V, 105 C | 0.045 | 0.047 | 0.010 | 0.094 |

A user's flip-flops that share CLK must hold A, CS and WE for at least 0.06 ns and D for at least 0.13 ns after the edge, with margin for the clock skew between them and the macro. The minimum clock period is 10 ns, the period of every bench; the high phase may be as short as 2 ns (control run at every corner).

## Sign-off

The project needs `signoff`, the sign-off command of this workplace, on the PATH, with ngspice, xschem, Tcl and the IHP SG13G2 kit in `$PDK_ROOT`. `signoff run signoff/heath_clamp.toml` judges every row of the specification over the corners and mismatch, and its last line decides: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the open list, `signoff/pending`, which also names every part of the specification that is not built yet.

## Building and testing

| Command | What it does |
|---|---|
| `make` | netlists the xschem leaves into `build/xschem/`, writes the bench stimuli into `build/bench/`, and draws the column slice into `build/layout/` (Magic, then a KLayout picture) |
| `make test` | the tests of our own measurement scripts (`tests/run.tcl`) |
| `make rules` | our own measure of LU.b and the wide-metal spacing on the drawn slice (`layout/rules.tcl`); both violation counts must be zero |
| `make check` | the test command: build, tests, rules, then `signoff run` on every configuration in `signoff/` |
| `.ci/run` | installs what CI needs, prints `signoff/pending`, then `make check` |

`signoff sim signoff/heath_clamp.toml BENCH --corner tt` runs one bench at one corner while designing. The access, macro and standby benches start from .ic lines named for the flat extracted column, so they run only as the configuration gives them, with the drawn column.

Two planted faults run with every `signoff run`: `miller_cap_small` (tests/cases/miller_cap_small.patch, the BL-side Miller capacitor drawn 2.5 um square) must fail clamp_stability on the loop bench, and `bitcell_m2_spacing` (tests/cases/bitcell_m2_spacing.patch, a bitcell Metal2 stripe 0.02 um too wide) must fail DRC of the drawn column.

## Crossings

Each block's shortest bench was run once, outside CI, at the crossings of the specification's ranges, with the drawn column extracted where the bench holds it. Every case below worked; none needed a mend.

| Crossing | Loop phase margin, deg | Read SNM, mV | Write margin, mV | One-column read, extracted |
|---|---|---|---|---|
| ss, 1.08 V, -40 C (the ss corner) | 82.9 | see Results | see Results | 5 of 5 reads |
| ff, 1.08 V, 105 C | 57.7 | 196 | 360 | 5 of 5 |
| fs, 1.08 V, 105 C (the fs corner) | 80.8 | see Results | see Results | 5 of 5 |
| ff, 1.32 V, -40 C | 50.9 | 272 | 438 | 5 of 5 |
| ss devices, res and cap at bcs | 73.2 | 257 | 251 | 5 of 5 |
| ff devices, res and cap at wcs | 66.5 | 227 | 474 | 5 of 5 |

The loop, snm and wm figures come from `signoff sim` runs of a scratch configuration with these corners (no mismatch), made on the circuit of commit 5c14b5e; the sense stage's loop and the bitcell have not changed since. The reads come from runs of the column_read bench of `signoff/column.toml`, and from a scratch copy of it with the two passive crossings as corners, rerun on commit c233012 with the larger output latch: 5 of 5 at every crossing, with excursions of 126 mV (ff, -40 C) to 161 mV (ff devices, wcs passives). That commit also had an end of the read that was reverted afterwards (SE falling before SE_N rises, design notes); the final circuit's column reads at the crossings were not rerun. The ss and fs rows are corners of the configuration, so their SNM and write margin are the sampled figures in the results table.

## Run time

The macro bench was the CI bottleneck. One part deck (four words, 24 cycles) at tt took 1,324 s of CPU with the ramped power-up and gear at reltol 1e-4. It now starts from an operating point, with every cell set by .ic on its q node and the control block's idle state by .nodeset, so VBN and VCLAMP are settled at the first edge, and the decks run with trapezoidal integration at reltol 2e-4 and KLU: 649 s for the same part, 2.0 times cheaper, with all 256 bits correct and the read energy within 0.4 % of gear at 1e-4 from the same start (part runs at tt, on this cut's netlist before the column was drawn). The cheaper settings were chosen from a cut deck of one word and six cycles:

| Settings, cut deck at tt | CPU s | Points | Rejected | Energy against gear 1e-4 |
|---|---|---|---|---|
| ramped power-up, gear 1e-4 | 334 | 3574 | 974 | VBN unsettled |
| operating point, gear 1e-4, KLU | 278 | 3060 | 902 | reference |
| operating point, trap 1e-4, KLU | 226 | 2071 | 564 | -0.3 % |
| operating point, trap 2e-4, KLU (chosen) | 171 | 1505 | 380 | +0.7 % |
| operating point, trap 3e-4, KLU | 156 | 1286 | 331 | +1.5 % |
| operating point, trap, default reltol, KLU | 118 | 683 | 133 | +9.3 % |

The default reltol, which stopped the ramped deck on CLK, now runs through at every corner, but costs 3.7 to 9.3 % of the energy. The access bench also starts from an operating point and leaves out the two writes that only set up words 14 and 15, and the offset search takes six halvings over a bracket of 0.4 to 1.6 cell currents.

The access and offset decks now run trap at reltol 2e-4 with KLU as well. The access bench at tt over three temperatures took 1,219 s of CPU against 2,565 s with gear at 1e-4 (signoff sim runs side by side), with the access time within 9 ps and the excursion within 0.4 mV at every temperature; three offset samples at ss, -40 C took 345 s against 561 s and tied at the same ratios. Leaving the offset deck's 50 ps step limit out made it slower (397 s against 266 s for three samples), so it stays.

The whole `.ci/run` on a clean clone of commit 29281a0 took 57.8 minutes on eight cores, 444 core-minutes of user time, within the 60 minutes that the project allows itself (the hard limit is 120); the run before these changes, of 5c14b5e, took 62 minutes and 482 core-minutes. The table gives each bench of that run.

| Bench | Runs | Core-minutes | How it was taken |
|---|---|---|---|
| macro (four part decks a corner) | 20 | about 256 | the user time of the whole run less the other benches, since the 20 part decks shared the cores |
| offset (30 samples at -40 and 105 C, seven transients each) | 60 | 92 | wall time of each one-thread run, while the macro decks also ran |
| access (five corners, ss at -40 and 105 C) | 7 | 42 | wall time of each one-thread run, while the macro decks also ran |
| control | 5 | 42 | wall time of each one-thread run, on the loaded machine |
| column_read (column.toml) | 5 | 6.5 | wall time of each run |
| snm, wm (30 samples at five corners each) | 300 | 3.5 | wall time of each run |
| standby | 1 | 1.7 | wall time of the run, on the loaded machine |
| loop, and the miller_cap_small fault rerun | 10 | 0.2 | wall time of each run |
| DRC, LVS, extraction, the bitcell_m2_spacing fault, make and tests | | about 1 | seconds in the signoff report |

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics: bitcell, precharge, write_driver, sense_stage, sense_latch, predecoder, wl_driver |
| `spice/` | hand-written levels above them: column, row_decoder, control (kit cells), bias, heath_clamp |
| `layout/` | the Magic script of the column slice, its KLayout picture script, and our own LU.b and wide-metal measure |
| `bench/` | ngspice benches, the stimulus generator and the bit counter |
| `signoff/` | the configurations (the macro, and the drawn column alone), the locked limits and the open list |
| `tests/` | tests of the measurement scripts, with their inputs and the planted-fault patches in `tests/cases/` |
| `doc/` | the datasheet, design notes and the design review |
