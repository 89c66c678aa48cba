# heath-clamp

heath-clamp is a 256-bit single-port 6T SRAM macro, 16 words of 16 bits, for a microcontroller on IHP SG13G2. It reads in current mode: every bitline is held 250 mV below VDD by a regulated clamp-mirror, and the difference of the two bitline currents, copied into a latch comparator, decides the bit. The bitlines hardly move, so the read time barely depends on their capacitance. The analog blocks use sg13_lv devices and the control uses the kit's sg13g2_stdcell cells. It works from 1.08 to 1.32 V and from -40 to 105 C.

This is the first cut in transistors. Every block is a schematic with estimated wire loads; nothing is drawn yet. It writes and reads every word at tt, ss and ff, but misses three binding rows: the bitline excursion, the sense offset under mismatch, and read access at ss and -40 C, where a read that follows a write misreads (see `signoff/pending` and `doc/design_notes.md`).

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

The table of the last whole `signoff run signoff/heath_clamp.toml` goes here once that run has finished. Until then, the block figures are in `doc/datasheet.md`, with the runs that made them. The rows not met are listed, with their best figures, in `signoff/pending`.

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

Setup and hold at the rising edge of CLK, in ns, from the setup_hold run at each corner on the schematic (0.004 ns steps, the safe end of each search; times between the 50 % points of the source edges, every pin behind 1 kohm with 50 ps edges). A negative setup means that the pin may still change that long after the edge. CS and WE pass through the same latches as A, on the same enable, and were not measured on their own.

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
| `make` | netlists the xschem leaves into `build/xschem/` and writes the bench stimuli into `build/bench/` |
| `make test` | the tests of our own measurement scripts (`tests/run.tcl`) |
| `make check` | the test command: build, tests, then `signoff run` on every configuration in `signoff/` |
| `.ci/run` | installs what CI needs, prints `signoff/pending`, then `make check` |

`signoff sim signoff/heath_clamp.toml BENCH --corner tt` runs one bench at one corner while designing.

## Run time

A pilot of the whole macro, four cycles after its 300 ns power-up, was timed at ss, 1.08 V, -40 C on one ngspice thread with `method=gear reltol=1e-4` and a 1 ns step limit: 289 s of CPU time for 2754 time points, about 600 steps per 10 ns cycle at about 0.1 s a step. The 96 cycles of the macro bench would take about 100 minutes in one deck, over the 45 minutes that a CI bench may take, so `bench/macro.tcl` runs the macro as four whole-macro decks of four words each, side by side, each from its own power-up, and adds their bits. One part took about 26 minutes at tt with the machine to itself (macro run at tt of the first cut). A whole `make check` runs the five corners of the macro beside the other benches on eight threads and takes about an hour and a half; the specification aims at 30 minutes, and the model, once built, is meant to carry the longer records.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics: bitcell, precharge, write_driver, sense_stage, sense_latch, predecoder, wl_driver |
| `spice/` | hand-written levels above them: column, row_decoder, control (kit cells), bias, heath_clamp |
| `bench/` | ngspice benches, the stimulus generator and the bit counter |
| `signoff/` | the configuration, the locked limits and the open list |
| `tests/` | tests of the measurement scripts, with their inputs in `tests/cases/` |
| `doc/` | the datasheet, design notes and the design review |
