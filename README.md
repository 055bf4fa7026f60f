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

## Layout

The read slice, slice_read, is drawn by `layout/slice_read.py` with klayout.db and the kit's device PCells.
The cell is 3.81 um wide and 46.505 um tall (177.18 um2). Sixteen slices abut at a 3.81 um pitch under the
array, wider than the 2.6 um that an 8T cell needs, because the master input stage and the set-dominant latch
need six vertical signals at once (clk_s, ckb, sdl, mb, gbl and the slave's output qb) besides the two rails,
and only four Metal2 tracks with room for vias fit at 2.6 um. The macro's wordline and slice-wide control
wire loads are estimated for the 3.81 um pitch. Reaching 2.6 um would take the clock spine to Metal3.

![slice_read, top of the cell to the left](doc/slice_read.png)

The main flip-flop and the shadow latch hang off one clock spine (clk_s and its local inverse ckb), and the
set-dominant latch sits midway between their input stages, so both see sdl through wires of equal length.
The slave sits right above the master, so the master's output and the slave's storage node stay short; the
slave's output qb runs down to the error gate. The two local bitline precharge and keeper pairs are mirror
images. `make layout` writes the GDS into build/layout, and `make pictures` redraws the PNG from it.

The drawn cell is judged alone in its own configuration, `signoff/slice_read.toml` (DRC, LVS, extraction and
the capture bench on the extracted netlist, with the macro's clock_gen driving it), and every bench of the
macro simulates it extracted. The design notes record how its capture point was brought into the band.

## Results

Every figure below comes from the whole sign-off run (`.ci/run`, which calls `make check`) of commit ee30e82
in a clean clone with an empty HOME, which ended SIGNOFF OPEN for the macro (only the model and controller
rows fail, all pending) and SIGNOFF PASS for the drawn slice, in 44.5 minutes on 8 cores, unless the last
column names another run. The run of commit f9595c2 (41.7 minutes) printed the same figures. Every bench of the macro simulates the drawn read slice extracted (Magic, wiring
capacitance); every other block is a schematic with estimated wire loads. "Worst" is the worst value over the
corners that the row names.

| Figure | Limit | Worst | At | Run |
|---|---|---|---|---|
| Checkerboard, pattern over inverse and inverse over pattern: wrong bits and flags | 0 and 0 | 0 and 0 | every corner | sign-off run, 33 reads a corner |
| Checkerboard reads at 300 MHz (stretch) | 0 and 0 | 0 and 0 | tt | sign-off run |
| Read access, clock to latch output | 1.2 ns at tt | 1.126 ns | tt | sign-off run |
| Read access, every corner | 2.0 ns | 1.819 ns | ss | sign-off run |
| Access change with the step halved | under 2% | 0.50% | ff | `signoff sim` of read_path at ff and ss with tstep 5p and 10p, with the first drawn slice extracted |
| Window: early flags, late reads unflagged, wrong reads unflagged | 0 each | 0 each | every corner | sign-off run |
| Window: early and late reads in the sweep | at least 3 each | 7 and 5 | every corner | sign-off run |
| Mismatch escapes, 100 samples at -40 and 125 C | 0 | 0 | ss | sign-off run |
| Mismatch window slack | at least 0 | 3.31 ns | ss, -40 C | sign-off run |
| Power-down exit to first correct read | 20 ns | 18.66 ns | ss | sign-off run |
| Retention errors across power-down | 0 | 0 | ss, inputs low and held high | sign-off run |
| Power-down leakage, VDD and every pin, inputs low | 0.5 uA | 0.0120 uA | tt, 27 C | sign-off run |
| Power-down leakage, VDD and every pin, inputs and clock held high | 0.5 uA | 0.0121 uA | tt, 27 C | sign-off run |
| Power-down leakage (stretch) | 5 uA | 3.38 uA | ff, 125 C | sign-off run |
| Read energy, WEN low | 4 pJ | 3.09 pJ | tt | sign-off run |
| Read energy with a write in the cycle | none | 3.99 pJ | tt | sign-off run |
| Power-down entry: read errors, retention errors | 0 and 0 | 0 and 0 | ss | sign-off run |
| Power-down entry: PD rising to RDATA and ERR low for good | 1 cycle | 0 cycles (never high) | ss | sign-off run |
| Power-down entry: highest wordline after PD rises | 100 mV | 2.8 mV | ss | sign-off run |
| Power-down entry: rail fall by the end of the run | at least 100 mV | 522 mV | ss | sign-off run |
| Header drop with the clock running | 15 mV | 9.4 mV | ss | sign-off run |
| PD falling to VDDP settled | 8 ns | 4.50 ns | ss | sign-off run |
| clock_gen edges out of order | 0 | 0 | every corner | sign-off run |
| slice_read drawn: DRC errors, LVS | 0, match | 0, match | | sign-off run of the slice configuration |
| Extracted slice: main flip-flop capture point before its clock edge | 20 to 80 ps | 76.0 ps at sf, 22.6 ps at fs (68.9 ss, 42.2 tt, 26.8 ff) | | sign-off run of the slice configuration |
| Extracted slice: capture point at the slow and cold crossing | 20 to 80 ps | 91.0 ps (pending) | ss, 1.08 V, -40 C | `signoff sim` of capture, Crossings of rf16x16 |
| Planted faults caught | every one | 2 of 2 (clock_gen tap, layout short) | | sign-off runs of both configurations |

The read energy rose from 1.73 pJ on the schematic slice (run of commit 139fe58) to 3.09 pJ with the drawn
slice extracted. The extracted slice takes about 15 fF on its clock pin (the capture bench's pin figure at
tt) against about 3 fF estimated for the schematic, and drives about 11 fF of local inverted clock (the
extracted netlist's capacitances on ckb, summed); no breakdown of the energy by net was run.

The whole macro has 4,487 transistors (`make count`), under the 4,500 that keep the whole-macro runs inside
their time limit.

## Running it

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, KLayout (for the layout script, the
picture and the kit's DRC deck), Magic and Netgen (which `signoff` uses for extraction and LVS), Python 3 with
numpy and pytest, and `signoff`, the sign-off command installed on this machine. Only a run whose last line
is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list,
`signoff/pending`.

The main job, the checkerboard written and read on the whole macro at typical:

    make typical

The tests, which run the measurement tests, draw the slice and then run the whole sign-off of both
configurations, the macro (`signoff/rf16x16.toml`) and the drawn slice (`signoff/slice_read.toml`):

    make check

`make check` fails unless the drawn slice's configuration ends `SIGNOFF PASS` and the macro's ends
`SIGNOFF PASS` or `SIGNOFF OPEN`.

Each configuration carries its planted faults as `[[fault]]` entries, patches under `tests/faults/` that
signoff applies to a copy: a read wordline enable taken from the wrong tap of the clock_gen delay chain,
caught by the clock_gen ordering row, and a Metal1 wire of the slice layout drawn to the wrong track,
caught by LVS.

`make bench BENCH=read_path CORNER=ss` runs one bench at one corner while designing.
