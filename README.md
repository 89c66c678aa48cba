# heath-clamp

heath-clamp is a 256-bit single-port 6T SRAM macro, 16 words of 16 bits, for a microcontroller on IHP SG13G2. It reads in current mode: every bitline is held 250 mV below VDD by a regulated clamp-mirror, and the difference of the two bitline currents, copied into a latch comparator, decides the bit. The bitlines hardly move, so the read time barely depends on their capacitance. The analog blocks use sg13_lv devices and the control uses the kit's sg13g2_stdcell cells. It works from 1.08 to 1.32 V and from -40 to 105 C.

This is the first cut in transistors. Every block is a schematic with estimated wire loads; nothing is drawn yet.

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

RESULTS_TABLE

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

SETUP_HOLD_TABLE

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

PILOT_RECORD

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics: bitcell, precharge, write_driver, sense_stage, sense_latch, predecoder, wl_driver |
| `spice/` | hand-written levels above them: column, row_decoder, control (kit cells), bias, heath_clamp |
| `bench/` | ngspice benches, the stimulus generator and the bit counter |
| `signoff/` | the configuration, the locked limits and the open list |
| `tests/` | tests of the measurement scripts, with their inputs in `tests/cases/` |
| `doc/` | design notes and the design review |
