# heath-clamp datasheet

256-bit single-port 6T SRAM, 16 words of 16 bits, on IHP SG13G2 (sg13_lv devices and sg13g2_stdcell logic), read with a regulated clamp-mirror current-mode sense stage.

Status: first cut in transistors, every block a schematic with estimated wire loads. Nothing is drawn or extracted yet, so the area is not reported and every figure below is from the schematic. Rows that are not met stand in `signoff/pending`, with their best figures.

Every figure names the `signoff sim` run that made it. The corners are those of the locked limits: tt at 1.2 V and 27 C, ss at 1.08 V and -40 C, ff at 1.32 V and 105 C, sf at 1.08 V and -40 C, fs at 1.08 V and 105 C. The whole run's table is in the README.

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

A rising edge of CLK with CS high closes the input latches and starts a cycle that times itself; the latches reopen only once CLK is low and the cycle has ended. A read first lowers SE_N, which turns on the sources of the feeds and amplifier loads, then raises SE (tails and bleeds), the word line about 0.6 ns after SE at ss, and SAE about 0.8 ns after the word line (control run at ss). A write opens the precharge, raises WDE only after that, pulses the word line, drops WDE after the word line has fallen and only then closes the precharge.

| Figure | tt | ss | ff |
|---|---|---|---|
| Clock edge to SE, ns (control runs) | 0.33 | 0.52 | 0.24 |
| SE to word line, ns (control runs) | 0.38 | 0.61 | 0.28 |
| Word line to SAE, ns (control runs) | 0.50 | 0.82 | 0.37 |

## Read access

Clock edge at 50 % to the far Q at 50 %, the far row and the far column, worst of a read from the disabled state, after a read of the other data and after a write of the opposite data into another word (access runs).

| Corner | -40 C | nominal | 105 C |
|---|---|---|---|
| tt, 1.2 V | 1.63 ns | 1.65 ns | 1.69 ns |
| ss, 1.08 V | misread (see below) | (nominal is -40 C) | 2.63 ns |
| ff, 1.32 V | | 1.21 ns (105 C) | |
| sf, 1.08 V | | 2.14 ns (-40 C) | |
| fs, 1.08 V | | 2.11 ns (105 C) | |

The tt row is from the access run at tt at three temperatures; the others are from the access runs of the CI run of 1de91ab.

At ss and -40 C the read that follows a write of the opposite data into another word returns the old data (access run at ss). The cause and the planned fix are in the design notes; the row is open.

## Setup and hold

See the table in the README (setup_hold runs at every corner). At ss the address needs 0.051 ns of setup and 0.055 ns of hold, the data 0.004 ns of setup and 0.125 ns of hold.

## Energy and leakage

| Figure | Value | Run |
|---|---|---|
| Energy of a 16-bit read, tt | 11.9 pJ | macro run at tt |
| Energy of a 16-bit read, ss, ff, sf, fs | 12.4, 12.8, 11.3, 10.8 pJ | macro runs at those corners |
| Charge drawn from VCLAMP per write | 0.71 to 0.88 pC | macro runs at every corner |
| Standby supply current, ff, IBN off, clock stopped | 7.2 uA | standby run at ff |

## Sense stage

| Figure | Value | Run |
|---|---|---|
| Clamp loop phase margin, worse side | 48.0 deg (ff) to 60.8 deg (fs) | loop run at every corner |
| Bitline excursion from the clamp level during a read | 116 mV (sf) to 233 mV (ff); no value at ss, -40 C | access runs of the CI run of 1de91ab |
| Input-referred offset, ss, 105 C, 30 samples | -32 to +66 % of the cell current, sigma 25 % | offset run at ss with mismatch |
| Input-referred offset, ss, -40 C, 30 samples | 26 samples beyond 75 % either way | offset run at ss with mismatch |
| Mirror drains from the clamp level at SAE, ss | 82 to 98 mV | offset run at ss with mismatch |

The excursion and the offset miss their limits of 60 mV and 30 %. Both come from the start of the read: the feed gates are parked away from their operating level, and the latch pair regenerates before SAE. The design notes give the waveforms and the next steps.

## Function

The macro writes a checkerboard and its complement into every word and reads each word twice, as four whole-macro decks of four words from power-up. bits_correct is 1024 of 1024 at all five corners (macro runs at tt, ss, ff, sf and fs).
