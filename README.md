# rf16x16

rf16x16 is a 16-entry by 16-bit register file hard macro with one write port and one read port, built
from 8T cells on IHP SG13G2 with the kit's sg13_lv devices at 1.2 V (1.08 to 1.32 V, -40 to 125 C). Its read
path is domino logic, and every read is checked in situ: a shadow latch keeps watching the read data for half
a cycle after the capture edge, and a late read raises ERR two rising edges after it was issued instead of
passing silently. The technique follows the in-situ error detection of *A 409 GOPS/W Adaptive and Resilient
Domino Register File in 22 nm Tri-Gate CMOS Featuring In-Situ Timing Margin and Error Detection for Tolerance
to Within-Die Variation, Voltage Droop, Temperature and Aging* (Kulkarni et al., IEEE JSSC, January 2016),
section II.C, with the error compaction of its section II.E.

Every block is a hand-written SPICE subcircuit under `cells/`. The benches are plain ngspice decks under
`benches/`, and the measurement scripts are the Python package `rfmeasure/`.

## Block diagram

```
             CLK ──► clock_gen ──► clk_r  clk_w  clk_s  pch_b  sdl_rst  rwl_en  wwl_en
                                      │      │      │      │       │        │       │
  RADDR, REN ──► read_decoder ◄───────┘──────┼──────┼──────┼───────┼────────┘       │
                      │ RWL[15:0]            │      │      │       │                │
  WADDR, WEN ──► write_decoder ◄─────────────┤──────┼──────┼───────┼────────────────┘
                      │ WWL[15:0]            │      │      │       │
  WDATA ──► data_register ◄──────────────────┘      │      │       │
                      │ wd[15:0]                    ▼      ▼       ▼
              ┌───────┴──────────────────────────────────────────────────────┐
              │ 16 x bitslice: write_driver, 16 bitcells on two local        │
              │ bitlines, slice_read (merge NAND, GBL, set-dominant latch,   │
              │ main flip-flop, shadow latch, XOR)                           │
              └───────┬──────────────────────────────┬───────────────────────┘
                      │ err[15:0]                    │ read data
                 error_tree ── ERR                   │
                      │                              │
  PD ──► power_switch: header VDD to VDDP, wake counter, wordline clamps, isolation ──► RDATA[15:0], ERR
```

The array stays on VDD. The periphery runs on VDDP, which the header cuts off while PD is high.

## Ports

| Port | Direction | Description |
|---|---|---|
| CLK | input | clock; reads and writes are registered at the rising edge, read data is captured at the falling edge |
| RADDR[3:0], REN | input | read address and enable, set up to CLK rising |
| WADDR[3:0], WEN | input | write address and enable, set up to CLK rising |
| WDATA[15:0] | input | write data, set up to CLK rising |
| PD | input | power-down, active high, always-on domain |
| RDATA[15:0] | output | read data, valid from CLK falling; 0 in power-down |
| ERR | output | late-read flag of the read issued two rising edges earlier; 0 in power-down |
| VDD, VSS | supply | 1.08 to 1.32 V |

After PD falls, the macro holds its wordlines, outputs and enable registers cleared until the second rising
edge of CLK, counted in the always-on domain. The first read or write may be registered at the third rising
edge after PD falls.

## Results

Every figure below is from the schematic with estimated wire loads (no layout is drawn yet). Unless
the last column says otherwise, it comes from the whole sign-off run of commit fa8f7fe (`make check` in
a clean clone), which failed only because its checkerboard run at sf did not get past the operating point in
60 minutes; the next row shows the checkerboard after that fix. "Worst" is the worst value over the corners
that the row names.

| Figure | Limit | Worst | At | Run |
|---|---|---|---|---|
| Checkerboard, wrong bits and flags (pattern) | 0 and 0 | 0 and 0 | tt, ss, ff, fs | sign-off run |
| Checkerboard, wrong bits and flags (pattern) | 0 and 0 | 0 and 0 | every corner, sf included | checkerboard bench of commit de1e08e, which starts from the collapsed state (`signoff sim` at each corner) |
| Checkerboard, wrong bits and flags (inverse) | 0 and 0 | 0 and 0 | tt | sign-off run, and the bench of commit de1e08e |
| Checkerboard reads at 300 MHz (stretch) | 0 and 0 | 0 and 0 | tt | sign-off run |
| Read access, clock to latch output | 1.2 ns at tt | 1.038 ns | tt | sign-off run |
| Read access, every corner | 2.0 ns | 1.671 ns | ss | sign-off run |
| Access change with the step halved | under 2% | 0.51% | ff | sign-off run |
| Window: early flags, late reads unflagged, wrong reads unflagged | 0 each | 0 each | every corner | sign-off run |
| Window: early and late reads in the sweep | at least 3 each | 7 and 5 | every corner | sign-off run |
| Mismatch escapes, 100 samples at -40 and 125 C | 0 | 0 | ss | sign-off run |
| Mismatch window slack | at least 0 | 3.44 ns | ss | sign-off run |
| Power-down exit to first correct read | 20 ns | 18.12 ns | ss, inputs low and held high | sign-off run |
| Retention errors across power-down | 0 | 0 | ss | sign-off run |
| Power-down leakage | 0.5 uA | 0.012 uA | tt, 27 C | sign-off run |
| Power-down leakage (stretch) | 5 uA | 3.37 uA | ff, 125 C | sign-off run |
| Read energy, WEN low | 4 pJ | 1.79 pJ | tt | sign-off run |
| Read energy with a write in the cycle | none | 2.60 pJ | tt | sign-off run |
| Main flip-flop capture point before its clock edge | 20 to 80 ps | 33.1 to 70.6 ps | ff to ss | sign-off run |
| Header drop with the clock running | 15 mV | 9.4 mV | ss | sign-off run |
| PD falling to VDDP settled | 8 ns | 4.50 ns | ss | sign-off run |

The whole macro has 4,301 transistors (`make count`), under the 4,500 that keep the whole-macro
runs inside their time limit.

## Running it

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy and pytest, and
`signoff`, the sign-off command installed on this machine. Only a run whose last line is `SIGNOFF PASS` is
signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list, `signoff/pending`.

The main job, the checkerboard written and read on the whole macro at typical:

    make typical

The tests, which run the measurement tests and then the whole sign-off:

    make check

`make bench BENCH=read_path CORNER=ss` runs one bench at one corner while designing.
