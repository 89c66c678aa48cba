# heath-clamp

heath-clamp is a 256-bit single-port 6T SRAM macro, 16 words of 16 bits, for a microcontroller on IHP SG13G2. It reads in current mode: every bitline is held 250 mV below VDD by a regulated clamp-mirror, and the difference of the two bitline currents, copied into a latch comparator, decides the bit. The bitlines hardly move, so the read time barely depends on their capacitance. The analog blocks use sg13_lv devices and the control uses the kit's sg13g2_stdcell cells. It works from 1.08 to 1.32 V and from -40 to 105 C.

The precharge, with 6 um hold switches on its gates, holds both bitlines stiffly while the macro is idle. A read starts the clamp loops from SE_N against the held lines, with the bleed and tail drains primed from VDD, releases the lines, and only then ramps the word line at a fixed current from the IBN reference. Once the comparator has decided, the precharge takes the lines back, SE_N rises with it, the word line falls, and eight copies of the VBP replica restore VBP for about 2.5 ns. The latch comparator holds its inputs at VSS until SAE and decides on the difference of the mirror currents after it. The column slice is drawn by a Magic script (`layout/column.tcl`), clean in DRC and LVS, and the access, macro, standby and model benches simulate its extracted netlist. The macro writes and reads all 1024 bits at all five corners with the drawn column, every read of the access bench returns the right data at every corner. The clamp loop keeps at least 57.2 degrees of phase margin on the schematic leaves with the loop bench's 12 fF estimate of wire on each bitline, and at least 49.4 degrees on the drawn column, extracted (loop and loop_drawn benches, `signoff sim` runs on this circuit).

A timed real-number SystemVerilog model (`model/heath_clamp.sv`) takes its access time and read energy from block runs at each corner and stays within 0.85 % of a whole-macro read on transistors (clean-clone run of 6dc13c7). A March C- self-test controller (`rtl/march_bist.sv`) passes its Icarus bench on the model and goes through the kit's stock OpenROAD flow with no routing violation and positive slack at the slow and fast corners. `doc/datasheet.md` is the user's view.

The drawn column's loop rows sit together under the periphery, and its Miller capacitors are 6.5 x 10 um; the read at ff has little margin (design notes). Three binding rows are missed, each listed in `signoff/pending` with its figure and at least three recorded attempts: the bitline excursion (51.7 mV at sf, met there, to 127.2 mV at ff, extracted, against 60 mV), the read access at ss with the drawn column (3.88 ns against 3.5 ns) and the read energy (35.8 pJ against 15 pJ) (CI run of 6dc13c7). The sense offset at ss is met (mean and 3 sigma from -28.9 to +12.3 % at -40 C). The parked feed gates stand 13 to 48 mV off VBP at a read that follows a read, against the 20 mV that the architecture asks; that is listed too. `doc/design_notes.md` gives the attempts made on each and what limits them.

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

From the whole run of `.ci/run` on a clean clone of commit 6dc13c7 (2026-12-27, eight cores, with an empty HOME and `../shared` beside it), read from each configuration's report. Both configurations ended SIGNOFF OPEN and `.ci/run` exited 0: every failing row is on the open list, and all three planted faults of the macro configuration and the one of the column were caught. signoff labels the macro rows "on the schematic" because the control block, decoder and bias are schematics; the access, macro, standby and model benches held the extracted column.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Read access, clock edge to valid data, slow corner, 1.08 V, worse of -40 and 105 C, extracted | at most 3.5 | 3.87714 | ns | ss temp=-40 | 3.8369 | 3.8771 | missed |
| Excursion of either bitline from the clamp level during a read, extracted | at most 60 | 127.184 | mV | ff | 51.713 | 127.18 | missed |
| Sense input-referred current offset, mean and 3 sigma under mismatch, untrimmed, share of the cell read current, schematic | at least -30, at most 30 | -28.8839 | % | ss temp=-40, 3sigma of 30 samples | -28.884 | 12.259 | met |
| Read static noise margin, mean minus 3 sigma, bitlines at the clamp level, schematic | at least 60 | 141.2 | mV | fs, 3sigma of 30 samples | 141.2 | 296.78 | met |
| Write margin by word-line sweep, mean minus 3 sigma, schematic | at least 100 | 143.809 | mV | sf, 3sigma of 30 samples | 143.81 | 532.66 | met |
| Energy per 16-bit read, typical, 1.2 V, 27 C, transistors | at most 15 | 35.83 | pJ | tt | 35.83 | 35.83 | missed |
| Model access time against the extracted transistors, absolute error | at most 15 | 0.847 | % | fs | 0.0407 | 0.847 | met |
| Checkerboard and complement, each word read twice: bits read correctly of 1024, typical | at least 1024 | 1024 |  | tt | 1024 | 1024 | met |
| Checkerboard and complement, each word read twice: bits read correctly of 1024 | at least 1024 | 1024 |  | tt | 1024 | 1024 | met |
| Phase margin of the clamp loop with its bitline load, worse side | at least 45 | 57.1605 | deg | sf | 57.16 | 99.382 | met |
| Self-checking bench of the March C- controller: failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| Read and write operations of one March C- pass over 16 words | at least 160 | 160 |  | tt | 160 | 160 | met |
| Outputs of the March C- controller left unknown after reset, Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing violations of the March C- controller after the stock OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack of the controller, slow corner, 5% derate | at least 0 | 4.423 | ns | tt | 4.423 | 4.423 | met |
| Worst hold slack of the controller, slow corner, 5% derate | at least 0 | 0.315 | ns | tt | 0.315 | 0.315 | met |
| Worst setup slack of the controller, fast corner, 5% derate | at least 0 | 5.405 | ns | tt | 5.405 | 5.405 | met |
| Worst hold slack of the controller, fast corner, 5% derate | at least 0 | 0.099 | ns | tt | 0.099 | 0.099 | met |
| Word lines raised other than the addressed one, or the addressed one missing, over six cycles | at most 0 | 0 |  | tt | 0 | 0 | met |
| Address latch reopening after the word line has fallen, clock high for 2 ns | at least 0 | 0.57986 | ns | tt | 0.57986 | 1.04 | met |
| Enables raised out of turn | at most 0 | 0 |  | tt | 0 | 0 | met |
| Enables or word lines raised from 5 to 9.9 ns after a 1 ns supply ramp with CS low, before the first clock edge | at most 0 | 0 |  | tt | 0 | 0 | met |
| Setup of A, CS and WE before the rising clock edge, within the datasheet's 0.07 ns | at least -0.5, at most 0.07 | 0.0507812 | ns | ss | 0.0097656 | 0.050781 | met |
| Hold of A, CS and WE after the rising clock edge, within the datasheet's 0.07 ns | at least -0.5, at most 0.07 | 0.0625 | ns | ss | 0.039062 | 0.0625 | met |
| Setup of D before the rising clock edge, within the datasheet's 0.03 ns | at least -0.5, at most 0.03 | 0.00976562 | ns | fs | -0.013672 | 0.0097656 | met |
| Hold of D after the rising clock edge, within the datasheet's 0.15 ns | at least -0.5, at most 0.15 | 0.125 | ns | ss | 0.070312 | 0.125 | met |
| Read access at typical from the model's block runs: the datasheet's typical figure | at most 2.6 | 2.322 | ns | tt | 2.322 | 2.322 | met |

The read energy rose from 32.97 pJ in the run of 917f1df to 35.83 pJ; the cause was not separated (design notes).

The drawn column alone (`signoff/column.toml`), from a `signoff run` of the configuration on this circuit, which ended SIGNOFF OPEN with only the listed excursion row failing: DRC, LVS and extraction pass, the planted spacing fault is caught, the one-column read returns 5 of 5 at every corner, with an excursion of 59.9 (sf) to 154.4 mV (ff), missed at all but sf; loop_drawn, which breaks the clamp loop of the extracted column at its amplifier gates, finds 49.4 (sf) to 76.6 (fs) degrees on the worse side; and the wake bench, which returns IBN after the bias has collapsed, reads all three words right at every corner with the first edge 1 us after IBN.

Every read of the access bench returned the right data at every corner. Its runs printed the access time, the excursion and the worst of each window (the start up to 50 ps before the release, the release to the word line at 20 %, the word-line rise, the hold, the word-line fall and SE falling), and the parked gates against VBP at every read after the first (access runs of the run of 6dc13c7, the run of 917f1df in brackets):

| Corner | Access, ns | Excursion, mV | Start | Release | Rise | Hold | WL fall | SE fall | Parked gates off VBP, mV |
|---|---|---|---|---|---|---|---|---|---|
| ss, 1.08 V, -40 C | 3.88 (3.89) | 109.6 (123.6) | 27 | 78 | 110 | 78 | 23 | 13 | 17 to 28 |
| ss, 1.08 V, 105 C | 3.84 (3.87) | 87.6 (127.9) | 25 | 36 | 88 | 82 | 13 | 12 | 24 to 33 |
| tt, 1.2 V, 27 C | 2.44 (2.52) | 77.4 (125.0) | 31 | 47 | 77 | 74 | 12 | 12 | 24 to 38 |
| ff, 1.32 V, 105 C | 1.86 (2.03) | 127.2 (141.1) | 27 | 68 | 127 | 126 | 17 | 13 | 27 to 43 |
| sf, 1.08 V, -40 C | 3.11 (3.15) | 51.7 (93.2) | 23 | 35 | 52 | 29 | 11 | 11 | 13 to 25 |
| fs, 1.08 V, 105 C | 3.09 (3.16) | 114.5 (144.8) | 31 | 42 | 114 | 113 | 19 | 14 | 34 to 48 |

All 60 offset runs gave a value: at ss, -40 C the mean is -8.3 % and the mean and 3 sigma span -28.9 to +12.3 %, at 105 C -8.6 % and -24.3 to +7.0 % (offset runs of the run of 6dc13c7). The standby current at ff, 1.32 V, 105 C is 24.0 uA (stretch row, 5 uA).

## Energy by block

A one-column read with a supply for each block splits a read's energy at tt as below. The figures come from scratch copies of the `column_read` deck with a supply for the control block, the decoder, the bias and the column, read 2 (a read of zeros after a write of ones into another word); the control block and the bias drive the deck's estimated loads of the other fifteen columns. Both cuts were run on the schematic column, and this cut once more on the extracted one.

| Block | This cut, extracted, pJ | This cut, schematic, pJ | Second cut, schematic, pJ | Budget, pJ |
|---|---|---|---|---|
| Control block and enable drivers | 5.25 | 5.07 | 3.81 | 2.5 |
| Row decoder | 0.33 | 0.33 | 0.32 | |
| Bias, with the VBP restore | 1.56 | 1.51 | 0.56 | 0.6 for the restore |
| One column | 1.27 | 1.06 | 1.07 | (8.9 + 1.2) / 16 for sense stage and latch |
| VCLAMP pin | 0.35 | not split | not split | |
| IBN | 0.12 | 0.12 | 0.12 | |
| Sixteen columns and the rest | 27.9 | 24.0 | 21.9 | 14 |

SE is up 1.77 ns at tt in the extracted deck, against 2.28 ns in the second cut. The macro read at tt, with sixteen extracted columns and their real enable loads, is 35.83 pJ (macro runs of the clean-clone CI run of 6dc13c7; 32.97 pJ in that of 917f1df, before the slice was redrawn); the sums above leave out VCLAMP where it was not split. The hold switches and their dummies on PRE_N and PRE, the 16 um feed source switches on SE_N, the start logic of each stage and the VBP restore add more than the shorter SE saves (design notes).

## Timed model

`model/heath_clamp.sv` has the macro's pins, with VCLAMP and IBN as real inputs in volts and amperes. It stores the 256 bits, drives Q the corner's access time after the clock edge and holds it until the next read. It checks the setup and hold of A, CS, WE and D, the clock high time, the period, VCLAMP within 50 mV of VDD - 0.25 V, and IBN at 8 uA or more and settled for 1 us, in every cycle, read or write. A violated check puts X on Q or on the words that it touches and prints a line that starts with `heath_clamp:`. The access time, read energy and supply come in as plusargs (`+t_access_ns`, `+e_read_pj`, `+vdd`) and are required; the setup and hold default to the datasheet's figures.

The model bench (`bench/model.tcl`) makes those figures at each corner from three ngspice runs, all on the history of the access bench's slowest read at ss (a write of zeros into word 12, a read of ones from word 14, then the timed read of zeros from word 15):

| Run | Circuit | What it gives |
|---|---|---|
| front | control block, decoder and bias, with each enable and word line loaded by sixteen times the gate area and wiring that the extracted column hangs on it (read from the column's netlist) | CLK to the word line and to SAE, the waveforms of every enable, and the energy of the control side |
| column | the extracted column with its own bias, driven by the front run's waveforms replayed as sources, Q loaded as in the macro | SAE to the latch decision (inputs a quarter of the supply apart) and on to Q, and the column's energy |
| path | the access deck itself, the whole macro with sixteen extracted columns, on the same three cycles | the access on transistors |

The model's access is CLK to SAE plus SAE to the decision plus the decision to Q, and its read energy is the front once and the column sixteen times. Icarus then runs March C- with the controller on the model at those figures, and the access that the testbench sees on Q is compared with the transistor read (model runs of the clean-clone run of 6dc13c7):

| Corner | Model access, ns | Transistors, ns | Error, % | CLK to SAE, ns | SAE to decision, ns | Decision to Q, ns | Model energy, pJ |
|---|---|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | 2.322 | 2.321 | +0.1 | 1.75 | 0.43 | 0.14 | 38.5 |
| ss, 1.08 V, -40 C | 3.658 | 3.680 | -0.6 | 2.77 | 0.50 | 0.39 | 37.4 |
| ff, 1.32 V, 105 C | 1.695 | 1.694 | +0.04 | 1.32 | 0.39 | -0.02 | 43.6 |
| sf, 1.08 V, -40 C | 2.969 | 2.966 | +0.1 | 2.27 | 0.42 | 0.28 | 35.3 |
| fs, 1.08 V, 105 C | 2.942 | 2.967 | -0.8 | 2.22 | 0.46 | 0.25 | 33.9 |

In the clean-clone run of 6dc13c7 the model's access stayed within 0.85 % of the transistors at every corner (fs worst), its typical access was 2.32 ns, and its read energy at tt 38.5 pJ against the macro's 35.8 pJ, 2.7 pJ (7 %) above it. The front run's loads treat every capacitor on an enable as one to ground and every gate on it as a device with its source and drain grounded, which is the likely reason; the two parts were not separated. No row holds the model's energy.

## Self-test controller and its flow

`rtl/march_bist.sv` runs March C- over the 16 words, ten operations a word and 160 in all, with all-zero and all-one words. It drives CS, WE, A and D from flip-flops on the macro's clock, compares each read at the second edge after its launch, and reports done, fail and the first failing address. Its testbench (`bench/bist_tb.sv`, run by `bench/bist.tcl`) runs one pass on a good model at 3.9 ns and at 1.5 ns of access, then four passes with faulty cells (one stuck cell, two stuck cells at different words, and single flips at words 7 and 15 as the last element starts), each of which must end with fail and the right address. It counts the operations at the macro's pins and every unknown bit of the controller's outputs after reset.

`flow/flow.tcl` takes the controller through the kit's stock OpenROAD flow at a 10 ns clock with the slow and fast Liberty corners, a 5 % derate, the datasheet's setup and hold as output delays and Q's 1.9 to 3.9 ns as input delay, then times the routed design at each corner with that corner's Liberty alone.

| Figure | Value |
|---|---|
| Failed checks, March C- bench | 0 |
| Operations of one pass | 160 |
| Unknown output bits after reset | 0 |
| Routing violations | 0 |
| Setup and hold slack, slow corner | 4.423 ns, 0.315 ns |
| Setup and hold slack, fast corner | 5.405 ns, 0.099 ns |
| Cells | 266 standard cells, 3,790 um2, 31 flip-flops, on a 20,019 um2 die |

The figures are the bist and flow runs of the clean-clone run of 839a39a; the cell count comes from a flow run of the same script outside CI. The worst hold path at the fast corner is CS against its 0.07 ns hold (flow run of 839a39a).

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | input | Rising edge starts a self-timed cycle |
| CS | input | Chip select, high active |
| WE | input | High for a write, low for a read |
| A[3:0] | input | Word address |
| D[15:0] | input | Write data |
| Q[15:0] | output | Read data, held until the next read |
| VCLAMP | analog input | Clamp level, VDD - 0.25 V, from the SoC's reference through 100 ohm or less; it draws the 30 uA of the VBC bias and recharges the bitlines after each write |
| IBN | analog input | 10 uA sunk into the bias diode; may be off in standby |
| VDD, VSS | supply | 1.08 to 1.32 V |

A, CS, WE and D are held in latches that are transparent only while CLK is low and no cycle is running, so they are sampled at the rising edge of CLK and stay closed until the cycle has ended, however short the high phase of the clock. After IBN returns from standby, the bias needs 1 us before the first access, read or write: at 0.5 us neither VBN nor VBWP, which sets the word line's rise, has settled, and a write at 0.51 us was lost at tt (wake bench, design notes).

Setup and hold at the rising edge of CLK, in ns, from `signoff sim` runs of the setup_hold bench at each corner on the circuit of 839a39a, schematic (searches of 8 halvings, in steps of 6 ps for setup and 8 ps for hold, each figure the safe end of its search; times between the 50 % points of the source edges, every pin behind 1 kohm with 50 ps edges). A negative setup means that the pin may still change that long after the edge. CS and WE pass through the same latches as A, on the same enable, and were not measured on their own. Rows of our own hold every corner to the datasheet's figures in the last line, which the model's timing checks and the controller's output delays also use.

| Corner | A setup | A hold | D setup | D hold |
|---|---|---|---|---|
| tt, 1.2 V, 27 C | 0.027 | 0.047 | -0.008 | 0.086 |
| ss, 1.08 V, -40 C | 0.051 | 0.055 | 0.004 | 0.125 |
| ff, 1.32 V, 105 C | 0.010 | 0.039 | -0.014 | 0.070 |
| sf, 1.08 V, -40 C | 0.021 | 0.055 | -0.020 | 0.117 |
| fs, 1.08 V, 105 C | 0.045 | 0.047 | 0.010 | 0.094 |
| datasheet, every corner | 0.07 | 0.07 | 0.03 | 0.15 |

A user's flip-flops that share CLK must hold A, CS and WE for at least 0.07 ns and D for at least 0.15 ns after the edge, with margin for the clock skew between them and the macro. The minimum clock period is 10 ns, the period of every bench; the high phase may be as short as 2 ns (control runs at every corner).

## Sign-off

The project needs `signoff`, the sign-off command of this workplace, on the PATH, with ngspice, xschem, Magic, Netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts in `$FLOW_HOME`, Tcl and the IHP SG13G2 kit in `$PDK_ROOT`. `signoff run signoff/heath_clamp.toml` judges every row of the specification over the corners and mismatch, and its last line decides: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the open list, `signoff/pending`, which also names every part of the specification that is not built yet.

## Building and testing

| Command | What it does |
|---|---|
| `make` | netlists the xschem leaves into `build/xschem/`, writes the bench stimuli into `build/bench/`, and draws the column slice into `build/layout/` (Magic, then a KLayout picture) |
| `make test` | the tests of our own measurement scripts (`tests/run.tcl`) |
| `make rules` | our own measure of LU.b and the wide-metal spacing on the drawn slice (`layout/rules.tcl`); both violation counts must be zero |
| `make check` | the test command: build, tests, rules, then `signoff run` on every configuration in `signoff/`, side by side, each into `build/check/NAME.log`, which is printed whole once its run has ended |
| `make curves` | runs the datasheet's curve simulations through `signoff sim` (`bench/curves/curves.toml`, about 37 core-minutes) and draws the five PNGs of `doc/` with gnuplot and KLayout; not part of `check` |
| `.ci/run` | installs what CI needs, prints `signoff/pending`, then `make check` |

`signoff sim signoff/heath_clamp.toml BENCH --corner tt` runs one bench at one corner while designing. The access, macro and standby benches start from .ic lines named for the flat extracted column, so they run only as the configuration gives them, with the drawn column.

Four planted faults run with every `signoff run`, each a patch that signoff applies to a copy:

| Fault | Patch | Must fail |
|---|---|---|
| `miller_cap_small` | the BL-side Miller capacitor drawn 2.5 um square | clamp_stability, loop bench |
| `bitcell_m2_spacing` | a bitcell Metal2 stripe 0.02 um too wide | DRC of the drawn column |
| `sae_driver_small` | both SAE drivers of the control block drawn as inv_1 | model_access_typical, model bench at tt: the latch comparators of the column run do not resolve, so the model's access takes the whole cycle |
| `bist_down_short` | the controller's descending elements end at word 1 | bist_march_ops: 156 operations |

## Crossings

Each block's shortest bench was run once, outside CI, at the crossings of the specification's ranges, with the drawn column extracted where the bench holds it (`signoff sim` runs of scratch copies of the two configurations with these four corners, no mismatch, on this circuit; the read SNM and write margin are from the same runs on the circuit of 015e24e, whose bitcell this is). The ss and fs corners are in the results tables.

| Crossing | Loop phase margin, schematic, deg | Loop phase margin, drawn, deg | Read SNM, mV | Write margin, mV | One-column read, extracted | Its excursion, mV | Return from standby |
|---|---|---|---|---|---|---|---|
| ff, 1.08 V, 105 C | 72.8 | 54.3 | 196 | 360 | 5 of 5 | 108.0 | 3 of 3 |
| ff, 1.32 V, -40 C | 62.3 | 48.2 | 272 | 438 | 5 of 5 | 121.6 | 2 of 3: the first read after IBN returns, a one, read as zero |
| ss devices, res and cap at bcs | 89.9 | 64.7 | 257 | 251 | 5 of 5 | 66.8 | 3 of 3 |
| ff devices, res and cap at wcs | 81.4 | 61.5 | 227 | 474 | no result: 'timestep too small' on CLK at 11.8 ns, in the first read | | 3 of 3 |

Two crossings fail and are not mended, so the item stays in `signoff/pending`: the wake bench loses its first read at ff, 1.32 V, -40 C, where the read at ff has little margin (design notes), and the one-column read deck gives no result at ff with worst-case passives, a failure of the deck's simulation, not a read seen to go wrong. Both loops keep 45 degrees at every crossing.

## Run time

The clean-clone run of 6dc13c7, the present circuit (2026-12-27, eight cores, empty HOME, `../shared` beside it, no other runs on the machine), took 71.8 minutes and 537 core-minutes of user time (`/usr/bin/time` around `.ci/run`) and ended green, both configurations SIGNOFF OPEN; the macro configuration's benches took 4,059 s against 6,687 s in the run of 117c314 below. Its benches are those of 117c314 and only the column slice and the Miller capacitors changed; which runs got cheaper was not measured. That is inside the hard limit of 120 minutes but still past the project's 60. The clean-clone run of 117c314 (2026-12-27, eight cores, empty HOME, `../shared` beside it, no other runs on the machine) took 117.2 minutes and 889 core-minutes of user time (`/usr/bin/time` around `.ci/run`) and ended green: both configurations SIGNOFF OPEN, with only listed rows failing. The column configuration, which now runs beside the macro's, took 12 minutes for its benches. In the macro configuration the benches took 111.5 minutes and the three planted faults 5.4 minutes after them; signoff started the access and offset runs first and the first three macro corners 39 minutes in, the last two 59 minutes in, and from then on 20 macro part decks shared the eight cores with the model, control and setup and hold runs (load about 23). The part decks took about 1,650 s of CPU at tt and 1,200 to 1,300 s at the other corners there, against about 1,300 and 1,050 s estimated from cut decks run on an idle machine, so the crowding costs CPU as well. The same run of 917f1df took 88.4 minutes and 650 core-minutes, with the configurations one after the other and the benches of the macro configuration unchanged since. The CI run of 1c8a9a5, whose wake bench ran at 0.1 ns steps for about 50 core-minutes in the column configuration before the macro's, ran past its 120 minutes. The wake deck now takes 3 to 4 minutes of CPU a corner (design notes), and the offset deck skips a parse at each step of its search. The table below gives the second cut's cost by bench, with the figures measured since where the table says so.

The macro bench was the CI bottleneck. One part deck (four words, 24 cycles) at tt took 1,324 s of CPU with the ramped power-up and gear at reltol 1e-4. It now starts from an operating point, with every cell set by .ic on its q node and the control block's idle state by .nodeset, so VBN and VCLAMP are settled at the first edge, and the decks run with trapezoidal integration at reltol 2e-4 and KLU: 649 s for the same part, 2.0 times cheaper, with all 256 bits correct and the read energy within 0.4 % of gear at 1e-4 from the same start (part runs at tt, on this cut's netlist before the column was drawn). The cheaper settings were chosen from a cut deck of one word and six cycles:

| Settings, cut deck at tt | CPU s | Points | Rejected | Energy against gear 1e-4 |
|---|---|---|---|---|
| ramped power-up, gear 1e-4 | 334 | 3574 | 974 | VBN unsettled |
| operating point, gear 1e-4, KLU | 278 | 3060 | 902 | reference |
| operating point, trap 1e-4, KLU | 226 | 2071 | 564 | -0.3 % |
| operating point, trap 2e-4, KLU (chosen then) | 171 | 1505 | 380 | +0.7 % |
| operating point, trap 3e-4, KLU (tt now) | 156 | 1286 | 331 | +1.5 % |
| operating point, trap, default reltol, KLU (other corners now) | 118 | 683 | 133 | +9.3 % |

The default reltol, which stopped the ramped deck on CLK, now runs through at every corner, but costs 3.7 to 9.3 % of the energy. The access bench also starts from an operating point and leaves out the two writes that only set up words 14 and 15, and the offset search takes six halvings over a bracket of 0.4 to 1.6 cell currents.

The access and offset decks now run trap at reltol 2e-4 with KLU as well. The access bench at tt over three temperatures took 1,219 s of CPU against 2,565 s with gear at 1e-4 (signoff sim runs side by side), with the access time within 9 ps and the excursion within 0.4 mV at every temperature; three offset samples at ss, -40 C took 345 s against 561 s and tied at the same ratios. Leaving the offset deck's 50 ps step limit out made it slower (397 s against 266 s for three samples), so it stays.

The model, the controller and its flow, the setup and hold rows and two more faults added about 40 core-minutes to CI, and the first clean-clone run with them (commit 3660e3a) used 480 core-minutes, about 62 minutes on eight cores. Three cuts were made and a fourth was tried and not taken, and together they were not enough:

| Change | Measured | Effect on figures |
|---|---|---|
| control bench on KLU with a 50 ps step limit | 136 s against 165 s of CPU at tt | every figure within 0.2 ps |
| offset decks at reltol 3e-4 | 356 s against 394 s for three samples at ss, -40 C | the same tie ratios |
| macro decks at reltol 5e-4 at the four corners other than tt, whose energy no row judges; tt stays at 3e-4 | one part deck at tt (words 0 to 3): 1,069 s of CPU at 2e-4, 920 s at 3e-4, 792 s at 5e-4 and 665 s at ngspice's default of 1e-3 | read energy of that part 28.78, 29.00, 29.54 and 30.66 pJ; at 5e-4 all four parts read 1024 of 1024 bits at ss, sf and fs (signoff sim runs), while 1e-3 stopped with 'timestep too small' on CLK at ss, sf and fs |
| access decks at reltol 3e-4 (not taken) | 733 s against 729 s of CPU at ss, -40 C | access 3.924 ns against 3.890 ns, so the access decks stay at 2e-4 |
| macro decks with trtol 15 or 25 (not taken) | cut decks of 8 cycles at reltol 5e-4: 372 s against 410 s at ss with trtol 15; 12 cycles at tt and reltol 3e-4: 459 s against 685 s with trtol 25 | trtol 25 at reltol 5e-4 stopped with 'timestep too small' on CLK at ss, sf, fs and ff, trtol 15 stopped at sf, and at tt trtol 25 read the energy 6 % high |

The clean-clone run of commit 3660e3a took 73.9 minutes and 480 core-minutes of user time on eight cores, with other work on the machine. The run of commit 839a39a, with these cuts and the machine otherwise idle, took 84.9 minutes and 628 core-minutes: signoff started the last two of its five macro runs 45 minutes into the run, after the other benches, and each part deck needs about 1,000 s of CPU. Both are past the 60 minutes that the project allows itself and within the hard limit of 120; the item is listed in `signoff/pending` as ci_time. The table gives the cost of each bench.

| Bench | Runs | CPU a run, measured outside CI | Core-minutes |
|---|---|---|---|
| macro (four part decks a corner) | 5 | in the run of 117c314 about 1,650 s a part deck at tt and 1,200 to 1,300 s at the other corners; cut decks of 8 and 12 cycles on an idle machine: 410 s at ss, 378 s at sf, 685 s at tt | about 460 |
| offset (30 samples at -40 and 105 C, seven transients each) | 60 | 148 s at ss, -40 C and 161 s at 105 C (this circuit, two side by side) | about 155 |
| access (five corners, ss at -40 and 105 C, and ss once more for the excursion row) | 7 | 729 s at ss, -40 C | about 80 |
| model (front, column and a whole-macro read of three cycles) | 5 | about 230 s at ss | about 18 |
| control | 5 | 136 s at tt | about 11 |
| setup_hold | 5 | 90 to 119 s | about 8 |
| column_read (column.toml) | 5 | | about 6 |
| wake (column.toml), 1 us of idle time at steps of up to 1 ns and five cycles at 0.1 ns or finer | 5 | 172 to 247 s (ngspice runs of the deck, five side by side) | about 18 |
| loop_drawn (column.toml), two operating points and four AC sweeps | 5 | five side by side took 15 s of wall time | under 1 |
| snm, wm (30 samples at five corners each) | 300 | | about 3 |
| standby, loop, bist, flow | 12 | flow 88 s | about 4 |
| faults: sae_driver_small (model at tt), miller_cap_small (loop), bist_down_short, bitcell_m2_spacing (DRC) | | | about 6 |

Most CPU figures were taken with `/usr/bin/time` around `signoff sim` runs or ngspice runs outside CI. Their sum, about 770 core-minutes, is below the 889 of user time that the whole run of 117c314 took, which is the figure to trust.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics: bitcell, precharge, write_driver, sense_stage, sense_latch, predecoder, wl_driver |
| `spice/` | hand-written levels above them: column, row_decoder, control (kit cells), bias, heath_clamp |
| `layout/` | the Magic script of the column slice, its KLayout picture script, and our own LU.b and wide-metal measure |
| `bench/` | ngspice benches, the stimulus generator, the bit counter, the model bench and its block decks, the controller's testbench, and the curve decks in `bench/curves/` |
| `model/` | the timed real-number SystemVerilog model of the macro |
| `rtl/` | the March C- self-test controller |
| `flow/` | the controller's OpenROAD flow script |
| `signoff/` | the configurations (the macro, and the drawn column alone), the locked limits and the open list |
| `tests/` | tests of the measurement scripts, with their inputs and the planted-fault patches in `tests/cases/` |
| `doc/` | the datasheet with its curves (made by `make curves` with the scripts of `doc/curves/`), the design notes and the design review |
