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

The macro has no passive device of its own (its capacitors are MOS gates and estimated wire loads), so the
crossing of passives against transistors does not apply.

Every run below was made on the schematic of the macro with the input pin gates in place and before the
slice layout's extraction was added, except where the table says otherwise. No block stopped working, and
every figure that a sign-off row judges stayed inside its limit, so no block was mended and no row was added.

## Results

| Block | Bench | Crossing | Figures |
|---|---|---|---|
| slice_read (keepers, latch, detector) | capture | ss, 1.08 V, -40 C | capture point 64.4 ps (20 to 80), read of a 1 and of a 0 correct, LBL held at 99.98% with seven leaking cells, no early read wrong, no late read unflagged |
| slice_read | capture | ff, 1.08 V, 125 C | capture point 39.1 ps, LBL held at 99.91%, reads correct, no early or late fault |
| slice_read | capture | ff, 1.32 V, 125 C | capture point 24.5 ps, LBL held at 99.93%, reads correct, no early or late fault |
| clock_gen | clock_gen | ss, 1.08 V, -40 C | 0 edges out of order, tp 622 ps, no clk_w pulse without WEN |
| clock_gen | clock_gen | ff, 1.08 V, 125 C | 0 edges out of order, tp 388 ps, no clk_w pulse without WEN |
| power_switch (header) | power_switch | ss, 1.08 V, -40 C | header drop 8.1 mV (15), rail settled 4.31 ns after PD falls (8) |
| power_switch | power_switch | ff, 1.08 V, 125 C | header drop 6.4 mV, rail settled 3.04 ns |
| power_switch | power_switch | ff, 1.32 V, 125 C | header drop 6.4 mV, rail settled 2.37 ns, collapsed-rail leakage 2.12 uA of the block alone |
| read path (read_decoder, column, error_tree) | read_path | ss, 1.08 V, -40 C | access 1.651 ns (2.0 at every corner) |
| read path | read_path | ff, 1.08 V, 125 C | access 1.023 ns |
| read path | read_path | ff, 1.32 V, 125 C | access 0.737 ns |
| array and write path (bitcell, write_decoder, data_register, write_driver) | checkerboard, whole macro | ss, 1.08 V, -40 C | pattern and inverse written and read, 0 wrong bits, 0 flags |

## What the runs found

The read_path bench at ss, 1.08 V and -40 C did not get past its operating point in 17 minutes of gmin
stepping, because the latches of sixteen slices hang on leakage alone at that temperature. The bench now
starts from the stored column with every other node at 0 (uic), and two reads come before the timed one.
The same start gave 1.02301 ns at ff, 1.08 V and 125 C against 1.02295 ns from the operating point, and
the crossing run then read 1.651 ns. The read_path figures of the table come from that start.

The capture point at ff, 1.32 V and 125 C (24.5 ps) is the closest to the band's lower edge of any run,
which is expected, because the fast hot corner has the shortest master delay. No sign-off corner reaches it.
