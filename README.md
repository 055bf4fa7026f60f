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

The read slice, slice_read, is drawn by `layout/slice_read.py` with klayout.db and the kit's device PCells,
and it is extracted (capacitance only) and simulated inside the otherwise schematic macro. The cell is
3.81 um wide and 48.92 um tall (186.4 um2). Sixteen slices abut at a 3.81 um pitch under the array, wider
than the 2.6 um that an 8T cell needs, because the master input stage and the set-dominant latch need six
vertical signals at once (clk_s, ckb, sdl, m, mb, gbl) besides the two rails, and only four Metal2 tracks
with room for vias fit at 2.6 um. The macro's wordline and slice-wide control wire loads are estimated for the
3.81 um pitch. Reaching 2.6 um would take the clock spine to Metal3.

![slice_read, top of the cell to the left](doc/slice_read.png)

The main flip-flop and the shadow latch hang off one clock spine (clk_s and its local inverse ckb), and the
set-dominant latch sits midway between their input stages, so both see sdl through wires of equal length.
The two local bitline precharge and keeper pairs are mirror images. `make layout` writes the GDS into
build/layout, and `make pictures` redraws the PNG from it.


## Running it

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy and pytest, and
`signoff`, the sign-off command installed on this machine. Only a run whose last line is `SIGNOFF PASS` is
signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list, `signoff/pending`.

The main job, the checkerboard written and read on the whole macro at typical:

    make typical

The tests, which run the measurement tests and then the whole sign-off:

    make check

`make bench BENCH=read_path CORNER=ss` runs one bench at one corner while designing.
