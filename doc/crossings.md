# Crossings of rf16x16

The sign-off corners pair slow process with a hot, low supply and fast process with a cold, high one
(ss at 1.08 V and 125 C, ff at 1.32 V and -40 C). Corners that the specification's ranges also allow but
no sign-off corner covers are the crossings. We ran the shortest bench of each block once at each of them,
outside CI, with `signoff sim CONFIG BENCH --corner C --at vdd=V --at temp=T`:

| Crossing | Process | Supply | Temperature | Why it matters |
|---|---|---|---|---|
| slow and cold | ss | 1.08 V | -40 C | slowest read with the highest thresholds, latch reset and capture margin |
| fast and hot at low supply | ff | 1.08 V | 125 C | leakage against the keepers and latches with the least drive |
| fast and hot at high supply | ff | 1.32 V | 125 C | the leakage-limited blocks: keepers, header, array |

The runs were made in three rounds. The first ran the schematic macro with the input pin gates in place and
the wire loads of a 2.6 um pitch. The second ran with the first drawn slice_read extracted and the wire loads
of its 3.81 um pitch. The third ran the capture bench alone on the slice that the repository now holds (the
slave above the master, the delayed input stack, driven by clock_gen in the bench), extracted, which is the
slice that every bench of the macro's sign-off simulates. The other blocks were not rerun in the third round.

## Results

| Block | Bench | Crossing | Schematic slice | First drawn slice, extracted |
|---|---|---|---|---|
| slice_read (keepers, latch, detector) | capture | ss, 1.08 V, -40 C | capture point 64.4 ps, reads correct, LBL held at 99.98% | capture point 152.3 ps, 7 early reads captured wrong, LBL held at 99.98% |
| slice_read | capture | ff, 1.08 V, 125 C | capture point 39.1 ps, LBL held at 99.91% | capture point 82.0 ps, LBL held at 99.91% |
| slice_read | capture | ff, 1.32 V, 125 C | capture point 24.5 ps, LBL held at 99.93% | capture point 58.3 ps, LBL held at 99.93% |

Third round, the drawn slice as signed off, extracted (`signoff sim signoff/slice_read.toml capture`):

| Crossing | Capture point (band 20 to 80 ps) | Reads and flags | LBL held during a read of 0 | GBL to 95% after the precharge edge |
|---|---|---|---|---|
| ss, 1.08 V, -40 C | 91.0 ps | both reads correct; early read right, late read flagged | 99.88% | 419 ps |
| ff, 1.08 V, 125 C | 37.4 ps | both reads correct; early read right, late read flagged | 99.83% | 295 ps |
| ff, 1.32 V, 125 C | 21.4 ps | both reads correct; early read right, late read flagged | 99.74% | 226 ps |

The rest of the first table:

| Block | Bench | Crossing | Schematic slice | First drawn slice, extracted |
|---|---|---|---|---|
| clock_gen | clock_gen | ss, 1.08 V, -40 C | 0 edges out of order, tp 622 ps | 0 edges out of order, tp 625 ps (16 fF control wires) |
| clock_gen | clock_gen | ff, 1.08 V, 125 C | 0 edges out of order, tp 388 ps | 0 edges out of order, tp 390 ps |
| power_switch (header) | power_switch | ss, 1.08 V, -40 C | header drop 8.1 mV (15), rail settled 4.31 ns after PD falls (8) | the block does not contain the slice |
| power_switch | power_switch | ff, 1.08 V, 125 C | header drop 6.4 mV, rail settled 3.04 ns | |
| power_switch | power_switch | ff, 1.32 V, 125 C | header drop 6.4 mV, rail settled 2.37 ns, collapsed-rail leakage 2.12 uA of the block alone | |
| read path (read_decoder, column, error_tree) | read_path | ss, 1.08 V, -40 C | no operating point in 17 minutes (see below) | access 1.807 ns (2.0 at every corner) |
| read path | read_path | ff, 1.08 V, 125 C | access 1.023 ns | access 1.115 ns |
| read path | read_path | ff, 1.32 V, 125 C | access 0.737 ns | access 0.804 ns |
| array and write path (bitcell, write_decoder, data_register, write_driver) | checkerboard, whole macro | ss, 1.08 V, -40 C | pattern and inverse, 0 wrong bits, 0 flags | pattern and inverse, 0 wrong bits, 0 flags |

The macro has no passive device of its own (its capacitors are MOS gates and estimated wire loads), so the
crossing of passives against transistors does not apply.

## What the runs found

On the schematic every block kept working and every figure that a sign-off row judges stayed inside its
limit. The first drawn slice missed the capture band at slow and cold (152.3 ps) and by 2 ps at fast and hot
with low supply (82.0 ps), as it did at the ss and sf sign-off corners. The slice as now drawn meets the band
at every sign-off corner but still misses it at slow and cold, by 11 ps (91.0 ps): the reads there stay
correct and a read later than the capture point is flagged, so the block works, and only the part of the
window that counts as early is smaller. The window bench at that crossing (`signoff sim` of window at ss with
temp=-40) met every window row: 7 early reads and 5 late ones, no early flag, no late read unflagged and no
wrong read unflagged. That case is kept as three rows of the macro's own (window_cold_early_flags,
window_cold_late_unflagged, window_cold_wrong_unflagged), run in every sign-off. The 20 to 80 ps capture
budget itself stays missed there by 11 ps. Nothing else stopped working.

The read_path bench at ss, 1.08 V and -40 C did not get past its operating point in 17 minutes of gmin
stepping, because the latches of sixteen slices hang on leakage alone at that temperature. The bench now
starts from the stored column with every other node at 0 (uic), and two reads come before the timed one.
The same start gave 1.02301 ns at ff, 1.08 V and 125 C against 1.02295 ns from the operating point.

The capture point at ff, 1.32 V and 125 C on the schematic (24.5 ps) is the closest to the band's lower edge
of any schematic run, which is expected, because the fast hot corner has the shortest master delay.

## The drawn column

The column's own bench (`signoff sim signoff/bitslice.toml column`, row 0 read on the extracted column, 0.8 um
read port) was run once at each crossing, outside CI:

| Crossing | Row 0, read wordline to latch | Read captured |
|---|---|---|
| ss, 1.08 V, -40 C | 0.622 ns | yes |
| ff, 1.08 V, 125 C | 0.376 ns | yes |
| ff, 1.32 V, 125 C | 0.268 ns | yes |

Every figure stays under the 0.84 ns of the column's row. The slow and cold crossing is 10 ps slower than
the ss corner (0.610 ns), as the slice's capture point there also showed.
