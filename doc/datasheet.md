# rf16x16 datasheet

rf16x16 is a 16-word by 16-bit register file hard macro with one write port and one read port, for a
processor core on IHP SG13G2. It is built from 8T cells with the kit's sg13_lv devices and runs from 1.08 to
1.32 V and from -40 to 125 C. It reads and writes every cycle at 200 MHz at the slow corner. The read path is
domino logic, and every read is checked in situ: a shadow latch keeps watching the read data for half a cycle
after the capture edge, so a read that arrives late raises ERR instead of passing silently. The replay
controller sits between the core and the macro, holds every word until its ERR is known, and repeats a
flagged read on a stretched clock, so the core never uses a late word.

| Part | Form | Source |
|---|---|---|
| Macro | hand-written SPICE; the read slice drawn with klayout.db | `cells/`, `layout/slice_read.py` |
| Replay controller | synthesisable SystemVerilog and a stock OpenROAD flow script | `rtl/replay_ctrl.sv`, `flow/` |
| Model | real-number SystemVerilog with the macro's pins | `model/rf16x16_model.sv` |

## Macro pins

| Pin | Direction | Description |
|---|---|---|
| CLK | input | clock; reads and writes are registered at the rising edge, read data is captured at the falling edge |
| RADDR[3:0], REN | input | read address and enable, set up to CLK rising |
| WADDR[3:0], WEN | input | write address and enable, set up to CLK rising |
| WDATA[15:0] | input | write data, set up to CLK rising |
| PD | input | power-down, active high, always-on domain |
| RDATA[15:0] | output | read data, valid after CLK falling; 0 in power-down |
| ERR | output | late-read flag of the read registered two rising edges earlier; 0 in power-down |
| VDD, VSS | supply | 1.08 to 1.32 V |

## Operation

A read registered at rising edge R(n) precharges the bitlines during a self-timed pulse and then raises the
selected read wordline. A stored 1 discharges its local bitline, the merge NAND pulls the global bitline down
and the set-dominant latch sets. The main flip-flop samples the latch at the falling edge F(n), and RDATA
holds the word from F(n) plus the clock-to-output time until the next falling edge. After a cycle with no read
RDATA is 0.

The wordline stays on and the precharge stays off until R(n+1), and the shadow latch stays transparent while
CLK is low. A read that settles after F(n) but before the window closes at R(n+1) is captured wrong by the
main flip-flop and right by the shadow latch. Their XOR, the OR over the 16 bits and the error register make
ERR, which is valid from F(n+1) to F(n+2) and is sampled at R(n+2). A stored 0 never discharges, so only a 1
can be late, and a late bit reads as 0. A read that settles more than 100 ps before F(n) never raises ERR,
and one that settles after the window has closed is lost without a flag.

A write registered at R(n) drives the write wordline from the end of the precharge pulse to F(n). A read and
a write of the same row registered at one edge return an undefined word, which may mix old and new bits, so
the controller never issues that pair.

While PD is high the periphery rail is cut off, RDATA and ERR are 0 and the array keeps its data. After PD
falls the macro ignores its pins at the first and second rising edges while the rail settles, and the first
access is registered at the third rising edge.

The wake counter's hold is shortest when PD falls just before a rising edge: one period plus PD's setup
(0.144 ns at ss). The rail reaches 2% of its settled level 4.50 ns after PD falls at ss (power_switch bench),
so the hold covers the ramp for clocks up to 229 MHz at ss (a period of 4.36 ns or more). The wake_ramp row
holds the ramp to 5.1 ns, the hold at 200 MHz. At 300 MHz the hold is 3.48 ns, so a wake at that clock needs
one more idle edge before the first access.

The slave of the main flip-flop and the set-dominant latch see charge kicks at the clock edges. On the read
path (row 0 read at 200 MHz, q and sdl saved, every corner, outside the sign-off run), a stored 1 on the
slave's storage node dipped by at most 0.19 V (ss) and a stored 0 rose by at most 0.18 V (sf), while the
slave's output inverter trips at 0.56 V (ss) to 0.68 V (ff). The least static margin is therefore 0.33 V, a
stored 1 at ss. Kicks outside the rails (up to 0.14 V above VDDP and 0.06 V below ground on that bench) move
the node away from the trip point and stay well under a junction's turn-on. The latch's low level, more than
250 ps away from its own edges, rose by at most 0.16 V (ss), against the master's input stage, which trips
at about half the supply. At fs the tail of the latch's reset was still at 0.33 V 255 ps after it crossed
half the supply, which is the reset's own slow end and not a kick.

```
A read of A with a write of row B, then a read of C (inputs change at the falling edges)
                    R0      F0      R1      F1      R2      F2      R3      F3      R4
CLK         ________/‾‾‾‾‾‾‾\_______/‾‾‾‾‾‾‾\_______/‾‾‾‾‾‾‾\_______/‾‾‾‾‾‾‾\_______/‾‾‾‾‾‾‾\___
RADDR, REN  X A, 1 =========X C, 1 =========X -, 0 =============================================
WADDR, WEN  X B, 1 =========X -, 0 =============================================================
WDATA       X word for B ===X  =================================================================
RDATA       ====================X word A =======X word C =======X 0 ============================
ERR         ====================================X A's flag =====X C's flag =====X 0 ============

Power-down exit
PD          ‾‾‾‾‾‾‾‾‾‾\_____________________________________________
CLK         ____/‾‾‾\___/‾‾‾\___/‾‾‾\___/‾‾‾\___/‾‾‾\___/‾‾‾\___
                        1st     2nd     3rd: first access registered
RDATA, ERR  0 until the first read after the wake is captured
```

## Macro pin timing

Measured by bench pin_timing (`make pin-timing`) on transistors at ss and ff, with 10 fF on each RDATA bit
and on ERR. Setup and hold are found by bisection of the data edge against CLK rising at the pins, worst over
the pin types; the output times come from the replay bench's run at that corner, with the same loads.

| Figure | ss (1.08 V, 125 C) | ff (1.32 V, -40 C) |
|---|---|---|
| Setup to CLK rising: RADDR, WADDR, WDATA, REN, WEN, PD | 0.062, -0.110, -0.124, 0.081, 0.082, 0.144 ns | 0.030, -0.045, -0.049, 0.030, 0.038, 0.069 ns |
| Hold after CLK rising: RADDR, WADDR, WDATA, REN, WEN, PD | 0.054, 0.239, 0.240, 0.001, 0.092, -0.139 ns | 0.016, 0.095, 0.096, -0.008, 0.029, -0.067 ns |
| Worst setup and hold, as the controller is timed | 0.144 and 0.240 ns | 0.069 and 0.096 ns |
| CLK falling to RDATA, earliest and latest bit | 1.231 to 1.448 ns | 0.464 to 0.552 ns |
| CLK falling to ERR | 0.804 to 0.888 ns | 0.322 to 0.350 ns |
| CLK pin load, charge over swing | 32.4 fF | 35.7 fF |

A negative setup means the pin may still change after CLK rises, a negative hold that it may change before.
The write address and data have long holds because they are registered on the gated write clock, which
comes later than CLK. The generated file `flow/macro_pins.tcl` carries these figures into the controller's
constraints.

These figures were measured on the macro before the column was drawn and before the read decoder and
wordline drivers were resized, and the bisection (about 2.3 CPU-hours) was not run again. The input
flip-flops, the write path and the output path did not change, and the replay run of the current macro at ss
gives RDATA 1.233 to 1.457 ns and ERR 0.806 to 0.891 ns after CLK falls, close to the table. That run
gives 35.6 fF on the CLK pin. The nand that makes rwl_en now puts a 5 um P on the clock pin, against 3 um
when the table was measured, so the table's pin load is low by about that much.

## Replay controller

`replay_ctrl` runs on the core clock and drives every macro pin, including CLK. Requests enter a two-entry
queue in order. Each read's word is registered one rising edge after its capture and passed on one edge later,
once its ERR is known, so the core's read latency is fixed and a late word is never delivered. When ERR is
high for a read it issued, the controller stops issuing, switches the macro clock through a glitch-free OR to
CLK OR CLK/2 (7.5 ns high and 2.5 ns low at 200 MHz) and repeats the flagged read and every read issued after
it, one at a time and in order, each with its own ERR checked. A replay captures 2.5 ns after the point where
the first attempt's window closed. It then switches back and resumes. This is the error response of section
III of *A 409 GOPS/W Adaptive and Resilient Domino Register File in 22 nm Tri-Gate CMOS* (Kulkarni et al.,
IEEE JSSC, 2016), which repeats a flagged read at F/2.

| Port | Direction | Description |
|---|---|---|
| clk, rst_n | input | core clock; asynchronous reset, asserted low |
| read_valid, read_address[3:0] | input | read request |
| write_valid, write_address[3:0], write_data[15:0] | input | write request |
| ready | output | requests present at a rising edge with ready high are accepted at that edge; otherwise the core keeps presenting them |
| read_data[15:0], read_data_valid | output | one single-cycle pulse per accepted read, in acceptance order |
| power_down_request | input | level; PD is raised once nothing is in flight, and dropped when the request falls |
| power_down | output | the macro's PD as driven |
| replays[15:0] | output | saturating count of flags acted on |
| macro_clk, macro_raddr[3:0], macro_ren, macro_waddr[3:0], macro_wen, macro_wdata[15:0], macro_pd | output | to the macro's CLK, RADDR, REN, WADDR, WEN, WDATA and PD |
| macro_rdata[15:0], macro_err | input | from the macro's RDATA and ERR |

Rules that the core can rely on:

- Requests take effect in the order they were accepted, and at one edge the read comes before the write. A
  same-cycle read and write of one row return the old word and then write it.
- A write whose row has a read still awaiting its ERR is held until that ERR is known, and every later request
  waits behind it, so a replay never returns a word written after the read.
- A read accepted at rising edge k is registered by the macro at k+2, and its word comes out with
  read_data_valid high after edge k+4. With no flag, one read and one write are accepted every clock.
- ERR is used only at the edge where an issued read's ERR is due, so power-up states and stray pulses are
  ignored.
- PD is raised only at a rising edge that registers no write and has no read in flight. After the request
  falls, the first access is registered at the third rising edge after PD fell.

```
A flagged read of A with B and C behind it, as the controller drives the macro at 200 MHz
core clk   /‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_
macro CLK  /‾\_/‾\_/‾\_/‾\_/‾‾‾‾‾\_/‾‾‾‾‾\_/‾‾‾‾‾\_/‾‾‾‾‾\_/‾‾‾‾‾\_/‾‾‾
edge       k   +1  +2  +3  +4  +5  +6  +7  +8  +9  +10 +11 +12 +13 +14
registers          A   B   C       -       A again         -
ERR        ______________‾‾‾‾‾‾‾‾______________________________________
delivered                                                      A
```

A is accepted at edge k and registered by the macro at k+2. Its ERR is sampled high at k+4, where C, the
last read behind it, has just been registered. The macro clock stretches from that edge on, A is registered
again at k+8, captured 7.5 ns later, and delivered at k+13 once its own ERR has been sampled low. B and C
follow one at a time (registered at k+16 and k+24, delivered at k+21 and k+29), and the clock then switches
back. A flag with two reads behind it therefore costs about 25 core cycles.

Implemented through the kit's stock OpenROAD flow (`flow/run.sh`), the controller synthesises to 540 cells
(162 flip-flops, no latch). The macro-side ports are timed against the generated macro clock with the pin
timing above, ss figures at the slow Liberty corner and ff at the fast one.

## Model

`model/rf16x16_model.sv` has the macro's pins and its cycle behaviour. Its read access time, clock pin to
set-dominant latch, is the sum of the read path's stages, each scaled with supply and temperature:

    t_access = s(V, T) * (t_pulse + t_wordline + t_merge) + C_lbl * (V / 2) / (I_read * d(V, T))

    d(V, T) = (T / T0)^-m * ((V - Vt - c (T - T0)) / (V0 - Vt))^alpha      drive current against the reference
    s(V, T) = (V / V0) / d(V, T)                                          a gate delay goes as C V / I

The bitline term is the local bitline's charge down to the merge gate's trip point, half the supply, over the
selected cell's read current less the keeper's. The main flip-flop captures what has settled by its capture
point, the shadow latch takes what settles before the window closes, RDATA follows the falling clock edge by
the flip-flop's clock-to-output, and ERR by the error register's own. Capture point, window close and both
output times scale with s(V, T) as the stages do.

The parameters are measured on the blocks by the model bench (`benches/model.py`) at the corner it runs at,
through the same netlists the sign-off simulates. Every deck that reads uses the drawn bitslice column,
extracted, so the local bitline carries the column's own cells and wire, and row 0, at the far end of lbl0,
is read.

| Deck | Blocks | Gives |
|---|---|---|
| wordline | clock_gen, read_decoder with sixteen cells on each timed row, error_tree and the isolation gate of ERR | t_pulse, t_wordline, the slice clock's delays, CLK falling to ERR |
| bitline | bitslice, all cells holding 1 | C_lbl (the admittance at full and three-quarter swing), I_read (the mean at full and half swing) |
| merge | bitslice read by its own cell, one-slice clock drivers | t_merge, slice clock falling to the flip-flop output |
| capture | clock_gen driving a bitslice, with the other slices as lumped loads | capture point, shadow latch close, CLK falling to RDATA at the pin |
| drive | one micron of each logic device over 0.8 to 1.4 V and -40 to 125 C | alpha, Vt, c, m |

The capture deck keeps the capture bench's definitions. The capture point is the latest SDL crossing before
the slice clock falls that the main flip-flop still captures, and the shadow latch's close is the latest SDL
crossing after the slice clock rises that the shadow latch still takes. Each is found by moving the read's
wordline (or the closing clock edge) between a taken and a lost end and halving the bracket ten times, 12
transients each, so the last taken and first lost crossings lie within 0.3 ps. The same run simulates the
read path with the extracted column and compares.

| Parameter | tt (1.2 V, 27 C) | ss (1.08 V, 125 C) |
|---|---|---|
| t_pulse, CLK pin to wordline enable | 0.600 ns | 0.960 ns |
| t_wordline, wordline enable to wordline | 0.127 ns | 0.200 ns |
| C_lbl, local bitline | 19.03 fF | 19.24 fF |
| I_read, read current less the keeper's | 159.4 uA | 86.8 uA |
| bitline stage, C_lbl (V/2) / I_read | 0.072 ns | 0.120 ns |
| t_merge, bitline at half swing to latch | 0.257 ns | 0.418 ns |
| alpha, Vt of the drive law | 1.52, 0.548 V | 1.48, 0.538 V |
| Capture point, before the slice clock falls | 41.2 ps | 68.6 ps |
| Shadow latch close, after the slice clock rises | 11.9 ps | 11.2 ps |
| RDATA in the model, CLK falling to the slice output | 0.500 ns | 0.850 ns |
| RDATA at the pin, CLK falling, later edge (not used by the model) | 0.849 ns | 1.415 ns |
| ERR at the pin, CLK falling, later edge | 0.535 ns | 0.873 ns |
| Model access time | 1.055 ns | 1.698 ns |
| Read path on transistors, drawn column extracted | 1.129 ns | 1.813 ns |
| Model error (row model_agreement at tt, limit 15%) | 6.6% | 6.3% |

Both columns are the model bench at its corner (`signoff sim signoff/rf16x16.toml model --corner tt`, and
`--corner ss`, the two runs of `make records` on the committed circuit), each about 3.8 CPU-minutes. The tt parameters are committed in `model/rf16x16_params.svh`
for the logic benches (`make model-params`), and the sign-off run repeats the tt column. The ss capture
point is close to the capture bench's 69 ps there, and the ERR times agree with the pin timing bench (0.804 to
0.888 ns at ss). RDATA at the pin (1.223 ns for a rising and 1.414 ns for a falling bit at ss) agrees with
the pin timing bench too, but the model keeps RDATA at the slice output, 0.36 to 0.56 ns earlier, because
with the pin figure the controller bench's droop, which slows the macro 3.7 times, carries RDATA past the
controller's register edge. With every deck's time step halved (`--at step=0.5` at tt) the figures moved
by at most 0.44% (wordline 0.44%, capture point 0.37%, pulse 0.33%, read path 0.25%, ERR 0.16%, shadow
latch close 0.13%).

The supply and temperature law was checked away from its reference point against the read path with tt
devices at 1.08 V (`signoff sim` of read_path at tt with vdd=1.08 and temp=-40,125): the transistors read
1.429 ns at -40 C and 1.405 ns at 125 C, the model with the tt parameters 1.392 and 1.244 ns (2.6% and
11.5% fast). The law makes the temperature too strong at low supply, where the read path hardly changes
between -40 and 125 C.

The model carries the records that transistors can't: flags and throughput with replay against the clock
period and against a supply droop, around the controller (`make records`, doc/records, made from the two
model bench runs of the table above). With the 20 MHz droop of the record, reads go late once the supply dips
by 0.40 V at tt (0.25 V at ss); the controller then replays at most one flag in four reads and the delivered
rate drops from 200 to 27 reads per microsecond, because every replay runs at half rate. At the deepest
droops (0.55 V at tt, 0.35 V at ss) some reads settle after the window has closed and are delivered wrong
(wrong words column), which marks the edge of what in-situ detection can cover. Against the clock period the
delivered rate rises as the period shrinks until reads start to go late (at 1.90 ns and below at tt and
3.10 ns and below at ss), and then collapses under the replays' cost, the same shape as the measured
throughput against recovery overhead in section IV of the paper. A replay costs about 25 cycles, which is of no account at the rare
droops that in-situ detection is meant for, but rules out running the macro past its access time on purpose.

![Flags and delivered reads on the model](records/records.png)

## Results

"Transistors, slice extracted" means the schematic macro with the drawn read slice extracted (Magic,
wiring capacitance) in place of its schematic; "schematic block" a block bench with no slice in it. The
stretch rows are printed and gate nothing. The read energy is for 10 fF on each RDATA bit and on ERR, the
load that the energy bench, like every bench of the whole macro, puts on the outputs.

<!-- results: generated by doc/results_table.py -->
Every row of the three configurations in the sign-off run of commit 5026224 (.ci/run in a clean clone with an empty HOME, 18:50 on 8 cores).

| Row | What | Worst, with its limit and corner | Source | Status |
|---|---|---|---|---|
| checkerboard_errors | Checkerboard and its inverse written and read at 200 MHz, drawn slice extracted: wrong read bits | 0 bits (at most 0) at tt; 5 values from 0 to 0 | transistors, column extracted | pass |
| checkerboard_flags | Checkerboard and its inverse written and read at 200 MHz, drawn slice extracted: error flags raised | 0 flags (at most 0) at tt; 5 values from 0 to 0 | transistors, column extracted | pass |
| window_early_flags | Stepped period: reads settling more than 100 ps before the capture edge that raised the flag | 0 reads (at most 0) at tt; 5 values from 0 to 0 | transistors, column extracted | pass |
| window_late_unflagged | Stepped period: reads settling after the capture edge and before the window closes that raised no flag | 0 reads (at most 0) at tt; 5 values from 0 to 0 | transistors, column extracted | pass |
| window_wrong_unflagged | Stepped period: reads captured wrong by the main flip-flop that raised no flag | 0 reads (at most 0) at tt; 5 values from 0 to 0 | transistors, column extracted | pass |
| window_late_reads | Stepped period: reads that settled inside the detection window, so the sweep crosses it | 4 reads (at least 3) at sf; 5 values from 4 to 5 | transistors, column extracted | pass |
| window_early_reads | Stepped period: reads that settled more than 100 ps before the capture edge | 5 reads (at least 3) at tt; 5 values from 5 to 5 | transistors, column extracted | pass |
| read_energy | Energy per read access, checkerboard read and its precharge, detector included | 3.3546 pJ (at most 4) at tt | transistors, column extracted | pass |
| wake_exit_to_read | Power-down exit to the first correct read | 18.6659 ns (at most 20) at ss | transistors, column extracted | pass |
| wake_retention_errors | Array bits lost across power-down and exit | 0 bits (at most 0) at ss | transistors, column extracted | pass |
| powerdown_leakage | Supply current in power-down, from a transient | 0.0135466 uA (at most 0.5) at tt | transistors, column extracted | pass |
| access_typical | Read access time, clock rise to set-dominant latch output, slowest bit of a discharging read | 1.12929 ns (at most 1.2) at tt | transistors, column extracted | pass |
| access_every_corner | Read access time at every corner, against the 2.5 ns evaluate phase at 200 MHz | 1.81309 ns (at most 2) at ss; 5 values from 0.74974 to 1.8131 | transistors, column extracted | pass |
| model_agreement | Real-number model against the extracted read access time | 6.57847 % (at most 15) at tt | model against the read path, column extracted | pass |
| controller_bench_failures | Self-checking bench of the replay controller around the model: failed checks | 0 checks (at most 0) at tt | logic, around the model | pass |
| controller_bench_replays | Self-checking bench of the replay controller: flagged reads replayed and checked | 54 reads (at least 1) at tt | logic, around the model | pass |
| controller_reset_unknowns | Reset test in Icarus: outputs unknown after reset | 0 outputs (at most 0) at tt | logic | pass |
| controller_route_violations | Stock OpenROAD flow: routing violations | 0 violations (at most 0) at tt | logic, routed | pass |
| controller_setup_slack_slow | Setup slack at the slow Liberty corner with a 5% derate | 0.1151 ns (at least 0) at tt | logic, routed | pass |
| controller_hold_slack_slow | Hold slack at the slow Liberty corner with a 5% derate | 0.1833 ns (at least 0) at tt | logic, routed | pass |
| controller_setup_slack_fast | Setup slack at the fast Liberty corner with a 5% derate | 1.5387 ns (at least 0) at tt | logic, routed | pass |
| controller_hold_slack_fast | Hold slack at the fast Liberty corner with a 5% derate | 0.0794 ns (at least 0) at tt | logic, routed | pass |
| mismatch_escapes | 100 mismatch samples, ss at 1.08 V, -40 and 125 C: reads neither captured correctly nor flagged | 0 reads (at most 0) at ss temp=-40 sample 1; 200 values from 0 to 0 | transistors, column extracted | pass |
| mismatch_window_slack | 100 mismatch samples, ss at 1.08 V, -40 and 125 C: time from read settling to window close | 3.341986 ns (at least 0) at ss temp=-40 sample 17; 200 values from 3.342 to 3.5159 | transistors, column extracted | pass |
| replay_late_flagged | Replay run: the read made late by a short cycle raised ERR | 1 flags (at least 1) at ss | transistors, column extracted | pass |
| replay_errors | Replay run: wrong bits in the word that the stretched clock captured | 0 bits (at most 0) at ss | transistors, column extracted | pass |
| replay_flags | Replay run: ERR raised for the replay itself | 0 flags (at most 0) at ss | transistors, column extracted | pass |
| replay_other_reads | Replay run: wrong bits of the reads before and after, at 5 ns | 0 bits (at most 0) at ss | transistors, column extracted | pass |
| replay_other_flags | Replay run: flags of the reads before and after, at 5 ns | 0 flags (at most 0) at ss | transistors, column extracted | pass |
| entry_read_errors | Power-down entry: wrong bits in the two reads just before PD rises | 0 bits (at most 0) at ss | transistors, column extracted | pass |
| entry_retention_errors | Power-down entry: array bits lost, with an access held on the pins in power-down | 0 bits (at most 0) at ss | transistors, column extracted | pass |
| entry_outputs_clear | Power-down entry: PD rising to RDATA and ERR below 10% of VDD for good | 0 cycles (at most 1) at ss | transistors, column extracted | pass |
| entry_rail_collapse | Power-down entry: fall of the periphery rail from PD rising to the end of the run, against a 15 mV header drop | 523.5733 mV (at least 100) at ss | transistors, column extracted | pass |
| entry_wordline_peak | Power-down entry: highest read or write wordline after PD rises | 2.338829 mV (at most 100) at ss | transistors, column extracted | pass |
| wake_held_retention_errors | Array bits lost across power-down and exit with REN, WEN and a write held on the inputs during the wake | 0 bits (at most 0) at ss held=1 | transistors, column extracted | pass |
| wake_held_flags | Flags raised after power-down exit with REN, WEN and a write held on the inputs during the wake | 0 flags (at most 0) at ss held=1 | transistors, column extracted | pass |
| window_cold_early_flags | Stepped period at ss, -40 C: reads settling more than 100 ps before the capture edge that raised the flag | 0 reads (at most 0) at ss temp=-40 | transistors, column extracted | pass |
| window_cold_late_unflagged | Stepped period at ss, -40 C: reads settling after the capture edge and before the window closes that raised no flag | 0 reads (at most 0) at ss temp=-40 | transistors, column extracted | pass |
| window_cold_wrong_unflagged | Stepped period at ss, -40 C: reads captured wrong by the main flip-flop that raised no flag | 0 reads (at most 0) at ss temp=-40 | transistors, column extracted | pass |
| leakage_inputs_high | Power-down current from VDD and every pin driver, clock and every input held high | 0.0138021 uA (at most 0.5) at tt held=1 | transistors, column extracted | pass |
| wake_flags | Flags raised from power-down exit to the end of the wake run | 0 flags (at most 0) at ss | transistors, column extracted | pass |
| leakage_inputs_low | Power-down current from VDD and every pin driver, clock and every input held low | 0.0135466 uA (at most 0.5) at tt | transistors, column extracted | pass |
| clock_gen_ordering | clock_gen: edges out of order (wordline enable against precharge, address and latch reset) | 0 edges (at most 0) at tt; 5 values from 0 to 0 | transistors, schematic block | pass |
| header_drop | power_switch: average header drop with the clock running | 9.392 mV (at most 15) at ss | transistors, schematic block | pass |
| wake_ramp | power_switch: PD falling to the periphery rail within 2% of its settled level, against the wake counter's shortest hold at 200 MHz | 4.4995 ns (at most 5.1) at ss; 5 values from 2.107 to 4.4995 | transistors, schematic block | pass |
| window_band_flags | Window: reads settling 100 to 120 ps before the capture edge that raised the flag | 0 reads (at most 0) at tt; 5 values from 0 to 0 | transistors, column extracted | pass |
| window_band_reads | Window: reads settling 100 to 120 ps before the capture edge, so the early end is crossed | 1 reads (at least 1) at fs; 5 values from 1 to 2 | transistors, column extracted | pass |
| window_close_gap | Window: time from the latest flagged read settling to the shadow latch's close, measured in the same run | 19.46842 ps (at most 30) at fs; 5 values from 12.523 to 19.468 | transistors, column extracted | pass |
| window_cold_band_flags | Window at ss, -40 C: reads settling 100 to 120 ps before the capture edge that raised the flag | 0 reads (at most 0) at ss temp=-40 | transistors, column extracted | pass |
| window_cold_band_reads | Window at ss, -40 C: reads settling 100 to 120 ps before the capture edge, so the early end is crossed | 2 reads (at least 1) at ss temp=-40 | transistors, column extracted | pass |
| window_cold_close_gap | Window at ss, -40 C: time from the latest flagged read settling to the shadow latch's close, measured in the same run | 12.42764 ps (at most 30) at ss temp=-40 | transistors, column extracted | pass |
| same_bitline_escapes | 100 mismatch samples, ss at 1.08 V, -40 and 125 C: a 0 read after a 1 on the same local bitline, reads neither captured correctly nor flagged | 0 reads (at most 0) at ss temp=-40 sample 1; 200 values from 0 to 0 | transistors, column extracted | pass |
| same_bitline_escapes_fs | 100 mismatch samples, fs at 1.32 V, 125 C: a 0 read after a 1 on the same local bitline, reads neither captured correctly nor flagged | 0 reads (at most 0) at fs sample 1; 100 values from 0 to 0 | transistors, column extracted | pass |
| checkerboard_300mhz_errors | Checkerboard reads at 300 MHz, drawn slice extracted: wrong read bits | 0 bits (max 0) at tt | transistors, column extracted | stretch, printed |
| checkerboard_300mhz_flags | Checkerboard reads at 300 MHz, drawn slice extracted: error flags raised | 0 flags (max 0) at tt | transistors, column extracted | stretch, printed |
| powerdown_leakage_hot | Supply current in power-down at the fast corner and 125 C | 3.42703 uA (max 5) at ff | transistors, column extracted | stretch, printed |
| rf16x16: lock | check group of the sign-off | | | pass |
| rf16x16: logic | check group of the sign-off | | | n/a |
| rf16x16: liberty | check group of the sign-off | | | n/a |
| rf16x16: arcs | check group of the sign-off | | | n/a |
| rf16x16: reference | check group of the sign-off | | | n/a |
| rf16x16: rebuilt | check group of the sign-off | | | n/a |
| rf16x16: goals | check group of the sign-off | | | n/a |
| rf16x16: faults | check group of the sign-off | | | pass |
| rf16x16: verdict | | PASS | | |
| capture_point_early | Main flip-flop of the extracted slice: latest SDL crossing still captured, before its clock pin's falling edge | 77.085 ps (at most 80) at sf; 5 values from 21.742 to 77.085 | transistors, slice extracted | pass |
| capture_point_late | Main flip-flop of the extracted slice: latest SDL crossing still captured, before its clock pin's falling edge | 21.742 ps (at least 20) at fs; 5 values from 21.742 to 77.085 | transistors, slice extracted | pass |
| corners |  | tt, ss, ff, sf, fs | layout | pass |
| slice_read: lock | check group of the sign-off | | | pass |
| slice_read: drc | check group of the sign-off | | | pass |
| slice_read: lvs | check group of the sign-off | | | pass |
| slice_read: pex | check group of the sign-off | | | pass |
| slice_read: lef | check group of the sign-off | | | pass |
| slice_read: rebuilt | check group of the sign-off | | | n/a |
| slice_read: goals | check group of the sign-off | | | n/a |
| slice_read: faults | check group of the sign-off | | | pass |
| slice_read: verdict | | PASS | | |
| row0_read | Row 0, the far end of lbl0: read word line at half swing to set-dominant latch output at half swing | 0.618963 ns (at most 0.84) at ss; 5 values from 0.24718 to 0.61896 | transistors, column extracted | pass |
| corners |  | tt, ss, ff, sf, fs | layout | pass |
| bitslice: lock | check group of the sign-off | | | pass |
| bitslice: drc | check group of the sign-off | | | pass |
| bitslice: lvs | check group of the sign-off | | | pass |
| bitslice: pex | check group of the sign-off | | | pass |
| bitslice: lef | check group of the sign-off | | | pass |
| bitslice: rebuilt | check group of the sign-off | | | n/a |
| bitslice: goals | check group of the sign-off | | | n/a |
| bitslice: faults | check group of the sign-off | | | n/a |
| bitslice: verdict | | PASS | | |
<!-- end of results -->

## Layout

Each column is drawn as one block, bitslice: the write driver, rows 0 to 15 of the 8T cell and the read
slice, 3.81 um wide and 99.055 um tall (377.4 um2, 23.6 um2 a bit). The macro as a whole is not drawn.

| Block | Size | Pins |
|---|---|---|
| bitcell | 3.81 x 3.12 um | wwl on Metal2 and rwl on Metal3 across the cell, bitlines on Metal4, supplies on Metal5 |
| slice_read | 3.81 x 46.505 um (177.18 um2) | lbl0 and lbl1 at the top, controls and outputs on Metal1, rails on Metal2 |
| bitslice | 3.81 x 99.055 um (377.4 um2) | wordlines at both edges, wd at the top, controls and outputs over the slice |

`make layout` also writes a LEF view of slice_read and of bitslice into build/layout (size, each pin on its
metal, obstructions over the rest), and their configurations judge them. Row 0, at the far end of lbl0, is
the slowest read of the column, and its read on the extracted column alone takes 0.61 ns from the wordline
at half swing to the latch at ss (row row0_read).

![bitslice](bitslice.png)

![slice_read](slice_read.png)

## Plots

The plots below are drawn by `doc/datasheet_plots.py` (`make datasheet`) from the sign-off run named in
each title.

![Read access against supply: the transistor read path at the five corners and the model with tt devices](access.png)

![Window sweep: latch settle time against the capture edge, flagged or not, at every corner](window.png)

![Mismatch: window close less latch settle over the 100 samples at each temperature](mismatch.png)
