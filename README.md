# rf16x16

rf16x16 is a 16-entry by 16-bit register file hard macro with one write port and one read port, built
from 8T cells on IHP SG13G2 with the kit's sg13_lv devices at 1.2 V (1.08 to 1.32 V, -40 to 125 C). Its read
path is domino logic, and every read is checked in situ: a shadow latch keeps watching the read data for half
a cycle after the capture edge, and a late read raises ERR two rising edges after it was issued instead of
passing silently. The technique follows the in-situ error detection of *A 409 GOPS/W Adaptive and Resilient
Domino Register File in 22 nm Tri-Gate CMOS Featuring In-Situ Timing Margin and Error Detection for Tolerance
to Within-Die Variation, Voltage Droop, Temperature and Aging* (Kulkarni et al., IEEE JSSC, January 2016),
section II.C, with the error compaction of its section II.E.

The replay controller `rtl/replay_ctrl.sv` sits between the core and the macro. It passes a word on only once
its ERR is known, and repeats a flagged read on a stretched half-rate clock, so the core never uses a late
word. A real-number model, `model/rf16x16_model.sv`, has the macro's pins and its timing written as the read
path's equations, with parameters measured on the blocks.

Every block is a hand-written SPICE subcircuit under `cells/`. The benches are plain ngspice decks under
`benches/`, and the measurement scripts are the Python package `rfmeasure/`. The datasheet,
`doc/datasheet.md`, gives the pin timing, the controller's rules and every result.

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

Each column of the array is drawn as one block, `bitslice`, by `layout/bitslice.py` with klayout.db. From
the top it holds the write driver (`layout/write_driver.py`), rows 0 to 15 of the 8T cell
(`layout/bitcell.py`, with the kit's device PCells) and the read slice (`layout/slice_read.py`). The column
is 3.81 um wide and 99.055 um tall (377.4 um2, 23.6 um2 a bit with its read, detection and write
periphery). For comparison, the kit's 2-port 64x32 SRAM macro is 702.83 by 74.87 um for 2,048 bits
(25.7 um2 a bit with all of its periphery), while our figure leaves out the decoders, clock_gen, the error
tree and the header.

| Block | Width x height | Contents |
|---|---|---|
| bitcell | 3.81 x 3.12 um | 6T storage, 0.8 um two-device read port, cell-edge rails and wordlines |
| write_driver | 3.81 x 2.53 um | two 0.6/0.6 um inverters on wbl and wblb |
| slice_read | 3.81 x 46.505 um | precharge and keepers, merge NAND, GBL, set-dominant latch, flip-flop, shadow latch, error gate |
| bitslice | 3.81 x 99.055 um | the write driver, 16 cells and the slice, abutted |

![bitslice, the write driver to the left and the read slice to the right](doc/bitslice.png)

Rows alternate in orientation, so neighbouring rows share a rail, and rows 0 to 7 (on lbl0) mirror rows 8
to 15 (on lbl1), so every cell's read port is the same drawn stack. The slice takes both local bitlines at its
top edge, so lbl0 runs from row 0 over all sixteen cells and row 0 is the slowest read. Every timing bench
reads row 0. The local and write bitlines run vertically on Metal4, the supplies (vdd for the cells, vddp for
the slice and the write driver, vss) vertically on Metal5, and each row's write wordline (Metal2) and read
wordline (Metal3) cross the full width, so columns abut at the 3.81 um pitch. Wiring above the columns must
keep off Metal4 and Metal5 there.

The slice is 3.81 um wide, wider than the 2.6 um that an 8T cell alone needs, because the master input
stage and the set-dominant latch need six vertical signals at once (clk_s, ckb, sdl, mb, gbl and the slave's
output qb) besides the two rails. The main flip-flop and the shadow latch hang off one clock spine (clk_s
and its local inverse ckb), and the set-dominant latch sits midway between their input stages, so both see
sdl through wires of equal length. The slave sits right above the master, so the master's output and the
slave's storage node stay short. The two local bitline precharge and keeper pairs are mirror images.

![slice_read, top of the cell to the left](doc/slice_read.png)

`make layout` writes the GDS and the LEF views of slice_read and bitslice into build/layout, and `make
pictures` redraws the PNGs from them. The column is judged alone in `signoff/bitslice.toml` (DRC, LVS, LEF,
extraction, and the read of row 0 on the extracted column at every corner), the slice in
`signoff/slice_read.toml` (the same checks and its capture bench), and every bench of the macro simulates
the extracted column. The wordline wire from the decoders to the first column and the slice-wide control
wires stay estimates in `cells/rf16x16.sp`, because no drawn block carries them.

## Replay controller

```
  core ◄──► replay_ctrl ──► macro_clk, RADDR, REN, WADDR, WEN, WDATA, PD ──► rf16x16
                  ▲                                                              │
                  └──────────────────────── RDATA, ERR ◄──────────────────────────┘
```

The controller runs on the core clock and drives the macro's clock too. A read accepted at rising edge k is
registered by the macro at k+2, captured at that cycle's falling edge, registered by the controller at k+3 and
passed to the core at k+4, once its ERR has been sampled low. On a flag the controller stops issuing, switches
the macro clock glitch-free to CLK OR CLK/2 (7.5 ns high, 2.5 ns low at 200 MHz), and replays the flagged read
and the reads behind it one at a time, each with its own ERR checked, before it switches back. A write to a
row whose read is still awaiting its ERR waits, and so does everything behind it. PD is raised only with
nothing in flight. The datasheet gives the full rules and a timing diagram.

`tb/controller_bench.sv` checks the controller around the model against those rules (delivered words against
an array kept in acceptance order, and monitors on the macro pins), `tb/controller_reset.sv` fails on any
unknown output after reset, and `flow/run.sh` takes the controller through the kit's stock OpenROAD flow and
times it at the slow and the fast Liberty corner with a 5% derate. Its macro-side ports are timed against the
generated macro clock with setup, hold and clock-to-output times that `benches/pin_timing.py` measured on the
transistor macro at ss and ff (`flow/macro_pins.tcl`, generated).

## Model

The model's read access time is the sum of the precharge pulse, the wordline delay, the bitline discharge
(charge over read current) and the merge and latch delay, each scaled with supply and temperature by an
alpha-power law. Bench model measures these parameters on the blocks in the sign-off run, with the drawn
column extracted, runs the model with them and compares its access time with the read path. The same run
finds the main flip-flop's capture point and the shadow latch's close by bisection, and times ERR at its pin,
so that the model flags a read with the figures of its own corner. The long records that transistors
can't carry, flags and throughput with replay against clock period and supply droop at tt and ss, come from
`make records` and are kept in `doc/records/`, failures included.

## Results

The results table of the datasheet lists every figure with the run that made it and whether it comes from
the extracted column, the extracted slice, a schematic block, the model or the logic. The sign-off run of
commit 5026224 (`.ci/run` in a clean clone with an empty HOME) ended `SIGNOFF PASS` for the macro, the drawn
slice and the drawn column, with every row met and the four planted faults caught, in 18:50 on 8 cores
(8,517 s of CPU). Among its figures: read access 1.129 ns at tt and 1.813 ns at ss on row 0 of the extracted
column, the model within 6.58% of the extracted read path at tt, read energy 3.35 pJ, wake 18.67 ns at ss,
power-down leakage 0.014 uA, mismatch slack at least 3.34 ns, no escape in 300 mismatch samples of a 0 read
right after a 1 on the same local bitline (ss at both temperature ends, and fs), the shadow latch's measured
close within 20 ps of the latest flagged read at every corner, and the controller routed with no violation
and 0.115 ns of setup slack as its least slack at the slow corner. The record "Read access margin"
(`doc/access_margin.md`) keeps the attempts made on the access time and what bounds it.

The whole macro has 4,535 transistors (`make count`), a little over the 4,500 of the plan's budget, and the
whole-macro checkerboard still runs in about 5 minutes a corner.

## Running it

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, KLayout (for the layout script, the
picture and the kit's DRC deck), Magic and Netgen (which `signoff` uses for extraction and LVS), Icarus
Verilog 13 (model and controller benches), OpenROAD-flow-scripts under `$FLOW_HOME` with Yosys and OpenROAD
(the controller's flow), Python 3 with numpy and pytest (and matplotlib for the records and the plots), and
`signoff`, the sign-off command installed on this machine. Only a run whose last line is `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` would mean that everything that failed is on the pending list, `signoff/pending`,
which is empty now.

The main job, the checkerboard written and read on the whole macro at typical, which draws the column first
and takes about 5 minutes on a free core (312 s here, and 17.5 minutes in a fresh clone with an empty HOME
while every other core was busy):

    make typical

The tests, which run the measurement tests, lint the controller with Verilator, draw the slice and the column
and then run the whole sign-off of the three configurations, the macro (`signoff/rf16x16.toml`), the drawn
slice (`signoff/slice_read.toml`) and the drawn column (`signoff/bitslice.toml`):

    make check

`make check` fails unless all three configurations end `SIGNOFF PASS`.

Each configuration carries its planted faults as `[[fault]]` entries, patches under `tests/faults/` that
signoff applies to a copy, each with a first line that says it is a deliberate test bug:

| Fault | Caught by |
|---|---|
| the read wordline enable taken from the wrong tap of the clock_gen delay chain | row clock_gen_ordering |
| the read wordline drivers' P width 0.2 um instead of 2.0 um, which moves the model's wordline delay | row access_typical |
| the controller's write hold compared against the write address instead of the read address | row controller_bench_failures |
| a Metal1 wire of the slice layout drawn to the wrong track | LVS of the slice configuration |

Other targets:

| Target | Does |
|---|---|
| `make bench BENCH=read_path CORNER=ss` | one bench at one corner while designing |
| `make model-params` | the model's parameters at tt, copied to `model/rf16x16_params.svh` for the logic benches |
| `make records` | the model's long records at tt and ss into `doc/records/` |
| `make pin-timing` | the macro's pin timing at ss and ff into `flow/macro_pins.tcl` (about an hour of CPU) |
| `make datasheet RUN="..."` | the datasheet's plots and results table from the last sign-off run in `build/signoff` |
| `make count` | transistors of the macro |
