# heath-clamp datasheet

256-bit single-port 6T SRAM, 16 words of 16 bits, on IHP SG13G2 (sg13_lv devices and sg13g2_stdcell logic), read with a regulated clamp-mirror current-mode sense stage.

Status: second cut. The column slice (16 bitcells, precharge, write driver, sense stage and latch comparator) is drawn and extracted; the control block, row decoder and bias are schematics. Figures say whether they come from the schematic or the extracted column, and name the run that made them. Rows that are not met stand in `signoff/pending` with their figures.

The corners are those of the locked limits: tt at 1.2 V and 27 C, ss at 1.08 V and -40 C, ff at 1.32 V and 105 C, sf at 1.08 V and -40 C, fs at 1.08 V and 105 C. The whole run's table is in the README.

## Operating conditions

| Item | Value |
|---|---|
| VDD | 1.08 to 1.32 V |
| Temperature | -40 to 105 C |
| VCLAMP | VDD - 0.25 V from the SoC's reference; the benches drive it behind 100 ohm |
| IBN | 10 uA sunk into the macro; may be off in standby, then about 0.5 us before the first read |
| Clock period | 10 ns at least; the high phase may be as short as 2 ns |
| Inputs | driven behind 1 kohm with 50 ps edges in every bench |
| Q load | a kit gate and 10 fF of wire |

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | input | rising edge starts a self-timed cycle |
| CS | input | chip select, high active |
| WE | input | high for a write, low for a read |
| A[3:0] | input | word address |
| D[15:0] | input | write data |
| Q[15:0] | output | read data, held until the next read |
| VCLAMP | analog input | clamp level |
| IBN | analog input | bias current |
| VDD, VSS | supply | |

## Cycle

A rising edge of CLK with CS high closes the input latches and starts a cycle that times itself; the latches reopen only once CLK is low and the cycle has ended. A read lowers SE_N, which powers the feeds, and raises SE two gates later, which starts the tails, bleeds and amplifier loads while the precharge still holds both bitlines at VCLAMP. At tap 0 of the delay chain the precharge releases the lines, at tap 1 the word line starts to rise at a fixed 80 uA from the IBN reference, and at tap 2 SAE fires. At tap 3 the precharge takes the lines back, at tap 3b the word line falls at the same fixed current, and SE falls with the end of the cycle. A write releases the precharge at the clock edge, raises WDE only after that, pulses the word line, drops WDE after the word line has fallen and only then closes the precharge.

| Figure, ns from the clock edge, slowest read (access runs of the clean-clone CI run of 29281a0, extracted column) | tt | ss, -40 C | ff |
|---|---|---|---|
| SE at 50 % | 0.60 | 0.91 | 0.45 |
| Precharge release (PRE_N at 50 %) | 0.74 | 1.14 | 0.56 |
| Word line of the read row at 50 % | 1.28 | 1.86 | 1.04 |
| SAE at 50 % | 1.75 | 2.79 | 1.30 |
| Q at 50 % | 2.45 | 3.89 | 1.91 |
| Precharge back (PRE_N at 50 %) | 2.03 | 3.26 | 1.51 |
| Word line of the read row falling through 50 % | 2.28 | 3.63 | 1.70 |
| SE falling through 50 % | 2.73 | 4.39 | 2.02 |

## Read access

Clock edge at 50 % to the far Q at 50 %, the far row and the far column, worst of a read from the disabled state, after a read of the other data and after a write of the opposite data into another word. A read whose Q is wrong at the end of its cycle counts as a misread and takes the whole cycle.

| Corner | Extracted column |
|---|---|
| ss, 1.08 V, -40 C | 3.89 ns |
| ss, 1.08 V, 105 C | 3.89 ns |
| tt, 1.2 V, 27 C | 2.45 ns |
| ff, 1.32 V, 105 C | 1.91 ns |
| sf, 1.08 V, -40 C | 3.10 ns |
| fs, 1.08 V, 105 C | 3.14 ns |

The figures are the access runs of the clean-clone CI run of commit 29281a0, with no misread at any corner. The extracted figure misses the 3.5 ns of the specification: at ss, -40 C the latch comparator spends about 0.45 ns charging both inputs from VSS to the NMOS threshold and 0.4 ns regenerating near 0.5 V (design notes).

## Setup and hold

See the table in the README (setup_hold runs at every corner). At ss the address needs 0.051 ns of setup and 0.055 ns of hold, the data 0.004 ns of setup and 0.125 ns of hold.

## Energy and leakage

| Figure | Value | Run |
|---|---|---|
| Energy of a 16-bit read, tt | 28.8 pJ | macro run of the clean-clone CI run of 29281a0, extracted column |
| Standby supply current, ff, IBN off, clock stopped | 21.3 uA | standby run of the clean-clone CI run of 29281a0, extracted column |

The read energy misses the 15 pJ of the specification. The first cut's 11.9 pJ was read before VBN had settled; the design notes give the breakdown.

## Sense stage

| Figure | Value | Run |
|---|---|---|
| Clamp loop phase margin, worse side | 53.7 deg (sf) to 82.9 deg | loop runs of the clean-clone CI run of 29281a0 |
| Bitline excursion from the clamp level during a read | 89.6 (sf) to 167.7 mV (fs), extracted | access runs of the clean-clone CI run of 29281a0 |
| Bitline excursion, column alone | 90.7 to 161.6 mV (ff), extracted | column.toml run of the clean-clone CI run of 29281a0 |
| Input-referred offset, ss, -40 C, 30 samples | mean -5.6 %, 3 sigma span -36.1 to +24.8 % of the cell current | offset runs of the clean-clone CI run of 29281a0 |
| Parked feed gates off VBP when SE rises | 6 to 12 mV at the first read, 29 to 121 mV at later ones, against 20 mV | access runs of the clean-clone CI run of 29281a0 |
| Mirror drains from the clamp level at SAE, ss | 42 mV | offset run at ss, no mismatch |

## Function

The macro writes a checkerboard and its complement into every word and reads each word twice, as four whole-macro decks of four words, each from an operating point with the cells set by .ic. bits_correct is 1024 of 1024 at all five corners with the extracted column (macro runs of the clean-clone CI run of commit 29281a0).

## Layout

![Column slice](column.png)

The column slice is 8.0 um wide and 203 um tall, 1,620 um2 (column.toml run of the clean-clone CI run of commit 29281a0). The bitcell array takes 20.6 um of the height and the sense stage and latch comparator about 167 um; the periphery is not compacted. Sixteen slices make about 25,900 um2 of columns. The decoder, control block and bias are not drawn, so the area of the whole macro is not given yet.

The picture is `build/layout/column.png`, made by `make layout` (`klayout -zz -r layout/column_png.py`) and copied here.
