# heath-clamp datasheet

heath-clamp is a 256-bit single-port 6T SRAM macro, 16 words of 16 bits, for a microcontroller on IHP SG13G2. The analog blocks use sg13_lv devices and the control uses the kit's sg13g2_stdcell cells. It reads in current mode: a regulated clamp-mirror holds every bitline 250 mV below VDD, and a latch comparator decides the bit on the difference of the two bitline currents, copied by matched PMOS mirrors. A rising clock edge starts a self-timed cycle, so the energy of a read does not depend on the clock period.

The column slice (16 bitcells, precharge, write driver, sense stage and latch comparator) is drawn and extracted. The control block, row decoder and bias are schematics. Every figure below names the run that made it and says whether it comes from the extracted column, the schematic or the model. The figures of the benches are those of the whole run of `.ci/run` on a clean clone of commit 6dc13c7 (2026-12-27), called "the CI run" below, except where a figure names another run. The setup and hold figures come from `signoff sim` runs of the setup_hold bench after that run, because its deck lost its operating point at sf there and was mended (design notes); the curves and the timed-model table come from runs of the second cut (commits 3660e3a and 839a39a) and say so.

## Block diagram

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

There is no column multiplexer, so each column carries one data bit. The control block latches the inputs, sequences the precharge, sense and write enables from a delay chain, and times the word line. The bias block turns IBN into VBN for the tails and bleeds, VBP for the parked feed gates, VBC for the mirror cascodes and VBWP for the word-line ramp, and decouples VCLAMP and VBN with MOS capacitors.

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | input | rising edge starts a self-timed cycle |
| CS | input | chip select, high active |
| WE | input | high for a write, low for a read |
| A[3:0] | input | word address |
| D[15:0] | input | write data |
| Q[15:0] | output | read data, held until the next read |
| VCLAMP | analog input | clamp level, VDD - 0.25 V from the SoC's reference, through 100 ohm or less; it draws the 30 uA of the VBC bias and recharges the bitlines after each write |
| IBN | analog input | 10 uA sunk into the bias diode; may be off in standby |
| VDD, VSS | supply | 1.08 to 1.32 V |

## Operating conditions

| Item | Value |
|---|---|
| VDD | 1.08 to 1.32 V |
| Temperature | -40 to 105 C |
| VCLAMP | VDD - 0.25 V within 50 mV, from a source of 100 ohm or less (it supplies the 30 uA VBC bias and recharges the bitlines after each write); every figure here holds for that drive |
| IBN | 10 uA; after it returns from standby, 1 us before the first access, read or write: every access of the wake bench was right at that wait at all five corners, while at 0.51 us a write was lost at tt (wake runs, extracted column) |
| Inputs | every bench drives them behind 1 kohm with 50 ps edges |
| Q load | a kit gate and 10 fF of wire in every bench |

The corners are tt (1.2 V, 27 C), ss (1.08 V, -40 C, with the worst-case resistors and capacitors), ff (1.32 V, 105 C, best-case passives), sf (1.08 V, -40 C) and fs (1.08 V, 105 C).

## Cycle timing

A, CS, WE and D are held in latches that are transparent only while CLK is low and no cycle is running, so they are sampled at the rising edge and stay closed until the cycle has ended, however short the high phase is. The precharge, with its 6 um hold switches on the same gates, holds both bitlines at VCLAMP while the macro is idle. A read lowers SE_N, which powers the feeds and, through an inverter in each sense stage, starts the tails, bleeds and amplifier loads, while a short pulse charges the bleed and tail drains from VDD; SE rises two gates later and opens the parks of the feed gates. At tap 0 of the delay chain the precharge releases the lines, at tap 1 the word line starts to rise at a fixed 80 uA from the IBN reference, and at tap 2 SAE fires. At tap 3 the precharge takes the lines back and SE_N rises, at tap 3b the word line falls, and for about 2.5 ns after SE falls eight copies of the VBP replica bring VBP back to its level. A write releases the precharge at the clock edge, raises WDE only after that, pulses the word line, and drops WDE after the word line has fallen; the precharge closes again at the end of the cycle. A cycle can run while the supply ramps: with CS and WE high, the word on D can be written into a row before the first clock edge.

| Parameter | Min | Max | Unit | Source |
|---|---|---|---|---|
| Clock period | 10 | | ns | every bench runs at 10 ns |
| Clock high | 2.0 | | ns | control runs at every corner (2 ns high phase) |
| Setup of A, CS, WE | 0.07 | | ns | setup_hold, worst 0.051 ns (ss) |
| Hold of A, CS, WE | 0.07 | | ns | setup_hold, worst 0.0625 ns (ss) |
| Setup of D | 0.03 | | ns | setup_hold, worst 0.0098 ns (fs) |
| Hold of D | 0.15 | | ns | setup_hold, worst 0.125 ns (ss) |
| Read access, typical (1.2 V, 27 C) | | 2.6 | ns | access run 2.44 ns, extracted |
| Read access, ss (1.08 V, -40 and 105 C) | | 3.9 | ns | access runs 3.88 ns, extracted |

The setup and hold limits of the first column are the datasheet's own: the model checks them, the controller's flow takes them as output delays, and CI holds the setup_hold runs of every corner to them. Times count between the 50 % points of the source edges. A negative measured setup means that the pin may still change that long after the edge. A user's flip-flops that share CLK must hold A, CS and WE for at least 0.07 ns and D for at least 0.15 ns after the edge, with margin for the clock skew between them and the macro.

Setup and hold at each corner (`signoff sim` runs of the setup_hold bench on the circuit of the second cut, searches of 8 halvings in steps of 6 ps for setup and 8 ps for hold, each figure the safe end of its search):

| Corner | A setup | A hold | D setup | D hold |
|---|---|---|---|---|
| tt, 1.2 V, 27 C | 0.027 | 0.047 | -0.008 | 0.086 |
| ss, 1.08 V, -40 C | 0.051 | 0.055 | 0.004 | 0.125 |
| ff, 1.32 V, 105 C | 0.010 | 0.039 | -0.014 | 0.070 |
| sf, 1.08 V, -40 C | 0.021 | 0.055 | -0.020 | 0.117 |
| fs, 1.08 V, 105 C | 0.045 | 0.047 | 0.010 | 0.094 |
| this cut, worst of five corners | 0.051 | 0.0625 | 0.0098 | 0.125 |
| datasheet, every corner | 0.07 | 0.07 | 0.03 | 0.15 |

## Read access

Clock edge to the far Q at 50 %, the far row and the far column, worst of a read from the disabled state, after a read of the other data and after a write of the opposite data into another word (access runs of the CI run, extracted column). A read whose Q is wrong at the end of its cycle counts as a misread and takes the whole cycle; there was none.

| Corner | Extracted column, ns | Excursion, mV |
|---|---|---|
| ss, 1.08 V, -40 C | 3.88 | 109.6 |
| ss, 1.08 V, 105 C | 3.84 | 87.6 |
| tt, 1.2 V, 27 C | 2.44 | 77.4 |
| ff, 1.32 V, 105 C | 1.86 | 127.2 |
| sf, 1.08 V, -40 C | 3.11 | 51.7 |
| fs, 1.08 V, 105 C | 3.09 | 114.5 |

The ss figure misses the 3.5 ns of the specification. SE comes about 0.9 ns after the clock edge at ss, and the latch comparator then spends about 0.45 ns charging both inputs from VSS to the NMOS threshold and 0.4 ns regenerating near 0.5 V (design notes).

The read sequence at the three main corners of the second cut, from the slowest read of its access runs (clean-clone run of 3660e3a); in this cut the precharge and SE fall at tap 3 together, and SE falls at 1.77 ns at tt in the one-column read:

| ns from the clock edge | tt | ss, -40 C | ff |
|---|---|---|---|
| SE at 50 % | 0.60 | 0.91 | 0.45 |
| Precharge release (PRE_N at 50 %) | 0.74 | 1.14 | 0.56 |
| Word line of the read row at 50 % | 1.28 | 1.86 | 1.04 |
| SAE at 50 % | 1.75 | 2.79 | 1.30 |
| Q at 50 % | 2.45 | 3.89 | 1.91 |
| Precharge back (PRE_N at 50 %) | 2.03 | 3.26 | 1.51 |
| Word line falling through 50 % | 2.28 | 3.63 | 1.70 |
| SE falling through 50 % | 2.73 | 4.39 | 2.02 |

![Read at ss](read_waveform.png)

![Access against supply and temperature](access_supply_temperature.png)

## Energy and standby

| Figure | Value | Run |
|---|---|---|
| Energy of a 16-bit read, tt | 35.8 pJ | macro runs of the CI run, extracted column, trapezoidal at reltol 3e-4 |
| Energy of a 16-bit read, tt, from the model's block runs | 38.5 pJ | model run at tt of the CI run |
| Standby supply current, ff, IBN off, clock stopped | 24.0 uA | standby run of the CI run, extracted column |

The read energy misses the 15 pJ of the specification. The README splits a read by block: the control block and its enable drivers take 5.25 pJ, the bias with the VBP restore 1.56 pJ and each column 1.27 pJ (one-column deck, extracted, tt).

## Sense stage and bitcell

| Figure | Value | Run |
|---|---|---|
| Clamp loop phase margin, worse side, drawn column, extracted | 49.4 (sf) to 76.6 (fs) deg | loop_drawn runs (`signoff sim`) on this circuit |
| Clamp loop phase margin, worse side, schematic leaves with 12 fF of wire on each bitline | 57.2 (sf) to 99.4 (ss) deg | loop runs (`signoff sim`) on this circuit |
| Bitline excursion from the clamp level during a read | 51.7 (sf) to 127.2 mV (ff), extracted | access runs of the CI run |
| Input-referred offset, ss, -40 C, 30 samples | mean -8.3 %, mean and 3 sigma -28.9 to +12.3 % of the cell current | offset runs of the CI run |
| Read static noise margin, mean minus 3 sigma | 141.2 mV worst (fs, 3sigma of 30 samples), at least 60 mV | snm runs of the CI run, 30 samples a corner |
| Write margin, mean minus 3 sigma | 143.81 mV worst (sf, 3sigma of 30 samples), at least 100 mV | wm runs of the CI run, 30 samples a corner |

The excursion misses the 60 mV of the specification at every corner but sf. The start, the word-line fall and SE falling stay within 31 mV; the worst falls after the release, on the word-line rise and in the hold, where the loop follows the cell current too slowly (design notes).

The clamp loop of the drawn column keeps at least 49.4 degrees on its worse side (the bleed-only line) at every corner, with 6.5 x 10 um Miller capacitors and the loop rows of the slice grouped under the periphery (design notes). At ff the latch comparator decides on inputs only a few mV apart when SAE rises, so the read there has little margin; every read of the one-column and wake benches was right at every corner.

![Read butterfly](read_butterfly.png)

![Write margin](write_margin.png)

## Function

The macro writes a checkerboard and its complement into every word and reads each word twice, as four whole-macro decks of four words. bits_correct is 1024 of 1024 at all five corners with the extracted column (macro runs of the CI run, tt at reltol 3e-4 and the other corners at 5e-4).

## Timed model

`model/heath_clamp.sv` is a timed real-number SystemVerilog model for Icarus with the macro's pins, VCLAMP and IBN as real inputs (volts and amperes). It stores the 256 bits, drives Q the corner's access time after the edge, checks the setup and hold above, the clock high time, the period, the clamp level and the bias (IBN at 8 uA or more and 1 us after it rose, in every read and write cycle), and puts X on what a violated check touches, with a line that starts with `heath_clamp:`. It takes its figures as plusargs:

| Plusarg | Meaning | Default |
|---|---|---|
| `+t_access_ns` | access time of the corner | none, required |
| `+e_read_pj` | energy of a read | none, required |
| `+vdd` | supply, for the clamp-level check | none, required |
| `+t_setup_a_ns`, `+t_hold_a_ns` | setup and hold of A, CS, WE | 0.07, 0.07 |
| `+t_setup_d_ns`, `+t_hold_d_ns` | setup and hold of D | 0.03, 0.15 |
| `+t_clk_high_ns`, `+t_cycle_ns` | clock high time and period | 2.0, 10.0 |

The model bench makes the access and the energy at each corner from block runs of the control block with the decoder and of the extracted column (README). Against a read of the whole macro on transistors after the same history (model runs of the CI run):

| Corner | Model access, ns | Transistors, ns | Error, % | CLK to SAE, ns | SAE to decision, ns | Decision to Q, ns | Model energy, pJ |
|---|---|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | 2.322 | 2.321 | +0.1 | 1.75 | 0.43 | 0.14 | 38.5 |
| ss, 1.08 V, -40 C | 3.658 | 3.680 | -0.6 | 2.77 | 0.50 | 0.39 | 37.4 |
| ff, 1.32 V, 105 C | 1.695 | 1.694 | +0.04 | 1.32 | 0.39 | -0.02 | 43.6 |
| sf, 1.08 V, -40 C | 2.969 | 2.966 | +0.1 | 2.27 | 0.42 | 0.28 | 35.3 |
| fs, 1.08 V, 105 C | 2.942 | 2.967 | -0.8 | 2.22 | 0.46 | 0.25 | 33.9 |

## Layout and area

![Column slice](column_layout.png)

The column slice is 8.0 um wide and 237 um tall, 1,894 um2 (column.toml run of the CI run). The bitcell array takes 20.6 um of its height and the sense stage and latch comparator most of the rest; the periphery is not compacted. The whole macro has not been drawn, so its area is an estimate: sixteen slices make 30,300 um2, the control block holds 87 kit cells of 1,415 um2 (about 2,000 um2 placed at 70 %), the bias holds 1,250 um2 of MOS decoupling and replicas (about 1,500 um2) and the VBP restore about 170 um2 of gate more (about 500 um2 placed), and the decoder's two predecoders and sixteen word-line drivers, 216 transistors at the density of the kit's NAND2, take about 400 um2. That makes about 34,700 um2, 0.035 mm2, before any compaction of the periphery.

## Crossings

Each block's shortest bench was run once, outside CI, at the crossings of the specification's ranges (`signoff sim` runs on this circuit, drawn column extracted where the bench holds it, no mismatch; read SNM and write margin from the runs on the circuit of 015e24e, whose bitcell this is).

| Crossing | Loop phase margin, schematic / drawn, deg | Read SNM, mV | Write margin, mV | One-column read | Return from standby |
|---|---|---|---|---|---|
| ff, 1.08 V, 105 C | 72.8 / 54.3 | 196 | 360 | 5 of 5, excursion 108.0 mV | 3 of 3 |
| ff, 1.32 V, -40 C | 62.3 / 48.2 | 272 | 438 | 5 of 5, excursion 121.6 mV | 2 of 3 |
| ss devices, res and cap at bcs | 89.9 / 64.7 | 257 | 251 | 5 of 5, excursion 66.8 mV | 3 of 3 |
| ff devices, res and cap at wcs | 81.4 / 61.5 | 227 | 474 | no result ('timestep too small' on CLK) | 3 of 3 |

The return from standby loses its first read at ff, 1.32 V, -40 C, and the one-column read deck gives no result at ff with worst-case passives; both stay open.

## Curves

The PNGs come from one run of `make curves` on 2026-12-26, outside CI, which runs the decks of `bench/curves/` through `signoff sim` and plots them with the scripts of `doc/curves/`; the layout picture comes from `build/layout/column.gds` and was made again for the present slice on 2026-12-27. The other curves' circuits were those of the second cut (clean-clone run of 3660e3a); the curves were not made again for this cut, so they show its predecessor. The read waveform is the access bench's fourth read at ss, -40 C (zeros after a write of ones into another word, 3.87 ns), the access curves take the worst read at each point (3.89, 2.95 and 2.40 ns at 1.08, 1.2 and 1.32 V, and 3.89, 3.88 and 3.89 ns at -40, 27 and 105 C), and the butterflies and write sweeps have no mismatch.
