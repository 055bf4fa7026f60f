Design review of rf16x16
========================

The plan of the macro was reviewed before circuit work, by reviewers who saw only the
specification, the locked limits and the plan, and a second review of the plan added cases
S1 to S4. Each finding below has its failing case, its severity, the fix and the test or
run that covers it. Findings F1 to F4 come from a review of the first landed schematic
macro, and G1 to G4 from a review of the drawn slice, the model and the controller, with its
lesser findings after them, and H1 from a mismatch run with the drawn column's loads. Every
finding's part is built now.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A kit-style master-slave flip-flop samples 90 to 190 ps before its edge at ss, so a read
       settling 150 ps early is missed by the flip-flop and taken by the shadow latch, which
       raises an early flag.
     - fatal to the window rows
     - The capture edge is the main flip-flop's own clock pin. The flip-flop in slice_read has a
       short positive setup, and its capture point must lie 20 to 80 ps before its edge.
     - Bench capture (rows capture_point_early and capture_point_late, every corner), and the
       window rows.
   * - R2
     - One checkerboard pattern runs longer than the 30-minute limit of a run.
     - fatal to the checkerboard rows as budgeted
     - The checkerboard benches set 60 minutes, the macro stays under 4,500 transistors with
       lean flip-flops, and the CI budget is restated.
     - The checkerboard rows, the transistor count in the README, and the CI wall time of each
       closing note.
   * - R3
     - Clock energy of 59 kit-size registers and latches is near the 2.5 pJ read energy budget.
     - serious
     - Lean flip-flops in slice_read and the registers, and the write-side registers on a clock
       gated by WEN.
     - Bench energy, which prints the read energy with WEN low (read_energy row) and with WEN
       high (read_write_pj).
   * - R4
     - At wake, power-up states of the flip-flops raise ERR or write a row.
     - serious
     - An always-on wake counter holds the wordline clamps and the output isolation, and
       clears REN, WEN and the error register, until the second clock edge after PD falls.
       The controller must act on ERR only for reads it issued.
     - Bench wake with the inputs held low and held high (held = 1 tries a write and a read
       during the hold): retention errors and flags. controller_bench forces ERR high through
       power-down and the first edges after wake, and once at an edge where no read is due: no
       replay, no stretch and no stall (rows controller_bench_failures and _replays).
   * - R5
     - PD rising drops a pending flag or cuts a write.
     - serious
     - The controller applies PD only at a rising edge that registers no write and has no read
       in flight.
     - controller_bench: PD requested with a read in flight, plain and flagged; a monitor on
       the macro pins fails any PD rise with a write registered or a read in flight.
   * - R6
     - The core uses a late word before its ERR is known, or a write overtakes a replay.
     - serious
     - Non-speculative delivery at R(n+2), issue blocked on ERR, writes to a row with a read
       awaiting its ERR held, flagged reads replayed in order.
     - controller_bench: every delivered word checked against the array in acceptance order,
       late reads made by a droop on the model's supply, writes behind a read awaiting its ERR,
       plain and flagged; the planted write-hold fault is caught by its failure row.
   * - R7
     - A half-rate replay with a 50% duty captures exactly where the first window closed.
     - serious
     - The replay clock is CLK OR CLK/2, high for 1.5 periods, and the replay's own ERR is
       checked.
     - Bench replay on the transistor macro at ss (a read made late by a short cycle, its ERR,
       and the stretched clock capturing the replay with its own ERR low), and controller_bench
       (a replay whose own ERR is forced high is replayed again; the stretched high phase is
       checked to last at least 7.4 ns).
   * - R8
     - A header sized for 30 mV at tt drops about 42 mV at ss, outside a 2% wake band.
     - minor
     - Header sized for under 15 mV at ss, and VDDP judged against its settled level with the
       clock running.
     - power_switch block bench (drop and ramp at ss) and bench wake (vddp_settle_ns).
   * - R9
     - The flag-path budget was written against 40% of the access time, which the kit's gates
       miss, although the real deadline is met.
     - minor
     - Budget the path in ns per corner, against half the shortest period at which a read
       lands in the window, less the register's setup.
     - The window rows at every corner (a late read whose flag misses the register is
       unflagged).
   * - R10
     - A read and a write of the same row in one cycle return a word mixing old and new bits.
     - minor
     - The word is undefined and the controller never issues the pair.
     - The model returns x in the bits that change, and controller_bench fails any same-row
       read and write registered together and checks the old word of a same-cycle pair.
   * - S1
     - Row 5 is read at R0, written at R1 (held while the read's ERR is unknown) and read again
       at R2. If the held write sits in a buffer and the read goes first, the read returns
       the old word as valid, and repeated reads starve the write.
     - serious
     - Requests take effect in the order the core issued them, and a held write stalls every
       later request. A same-cycle read and write of one row return the old word, then write.
     - controller_bench: delivery checked in acceptance order and every held write checked to
       stall the requests behind it; the same-cycle pair returns the old word, then writes.
   * - S2
     - A wake or leakage bench that raises PD only nanoseconds before measuring leaves VDDP
       charged, so header leakage is under-read and wake starts from a charged rail.
     - serious
     - Both benches start from the operating point with PD high and the array set, which is
       the settled power-down state, and fail unless VDDP has not moved from it before
       leakage is measured or PD falls.
     - Benches leakage and wake (the rail check ends the run without a figure).
   * - S3
     - With no rule for the first access after power-down, a read issued before the wake delay
       ends returns 0 with ERR low, and a write is lost.
     - serious
     - The wake delay counts clock edges: the hold ends at the second rising edge after PD
       falls, and the first access is registered at the third. The controller and model will
       use the same count.
     - Bench wake (first read at the third edge), power_switch block bench (hold release at
       every corner), the model (pins ignored at the first two edges) and controller_bench
       (a request held through power-down is registered exactly at the third edge).
   * - S4
     - The controller's clock switch delays the macro clock, so an address launched on the core
       clock can change before the macro's hold time, and a wrong row is read on time with no
       flag.
     - serious
     - Constrain the controller's macro-side ports against the generated macro clock with
       setup, hold and clock-to-output times measured on the transistor macro at slow and fast,
       and include them in the slack rows.
     - controller_flow: the macro-side ports are timed against the generated macro clock with
       the setup, hold and clock-to-output that the pin_timing bench measured on the transistor
       blocks at ss and ff (rows controller_setup_slack_* and controller_hold_slack_*).
   * - F1
     - The landed macro in power-down at tt with every input held high: the read and write
       flip-flops took their pins on transmission gates, whose PMOS junctions fed the collapsed
       VDDP to 882 mV, and the pins supplied 1.07 uA while the leakage bench, counting VDD alone
       with the inputs low, read 0.012 uA.
     - serious
     - Every input pin lands on a gate (an inverter on VDDP ahead of each input flip-flop and of
       the write-enable latch), and the leakage bench counts the current of VDD and of every pin
       driver together.
     - Bench leakage with every input held low and held high (rows leakage_inputs_low and
       leakage_inputs_high at tt, 0.5 uA each), and the wake bench with held inputs.
   * - F2
     - No run showed PD rising with the clock running: the rail's collapse, the outputs going to
       0, and that no wordline rises and no bit is lost.
     - serious
     - A short entry bench at ss: PD rises after a rising edge that registers no access, with two
       reads just before it and an access held on the pins after it.
     - Bench entry at ss (rows entry_retention_errors, entry_wordline_peak,
       entry_outputs_clear, entry_read_errors).
   * - F3
     - The checkerboard rows ask for the pattern and its inverse at every corner, and the inverse
       ran at tt only, as a separate run that signoff started last.
     - serious
     - One run per corner writes the pattern over its inverse and then the inverse over the
       pattern, reading in every write cycle the row written one cycle earlier.
     - The locked checkerboard rows, one run at each corner.
   * - F4
     - The shortest bench of each block had not been run at the crossings of the specification's
       ranges (slow and cold, fast and hot at low supply), so the corners could not count as
       closed.
     - minor
     - Run those benches once outside CI, and mend or list what stops working.
     - The record "Crossings of rf16x16", one run of each block bench at each crossing.
   * - G1
     - Sixteen slices abut under the array, so the local bitline of the group farther from the
       slice also runs past the other group's eight cells, while the schematic column gave both
       bitlines 4.8 fF and every timed read used the near one. Row 8 with 9.6 fF read 1.196 ns at
       tt and 1.937 ns at ss, 0.3% and 3% inside the access limits.
     - serious
     - The column is drawn (bitcell, write driver, sixteen rows over the slice) and extracted in
       every bench. The slice takes both bitlines at its top edge, so lbl0 runs from row 0 over all
       sixteen cells and row 0 is the slowest read, which every timing bench reads. The read path
       won the time back with a wider wordline path, a 0.8 um read port and an address path that
       keeps the decoder's 100 ps guard at ff, with an old wordline that turns off in time for
       the latch reset at fs (design notes, "Read access on the extracted column" and "Latch left
       set at fs").
     - Rows access_typical and access_every_corner on the extracted column (1.126 ns at tt and
       1.808 ns at ss in read_path runs before the sign-off), the column's own row row0_read at
       every corner, and the record "Read access margin".
   * - G2
     - The window sweep stopped at 1.2 times the access time, so the latest read settled 225 to
       360 ps before the window closed and the earliest-early read 150 ps before the capture edge.
       A shadow latch closing late or early, or a capture point drifting toward 100 ps, passed.
     - serious
     - The window bench measures the shadow latch's close in its own run by a six-step bisection
       and then slows chosen reads by their row select, so that reads land 112 to 119 ps before the
       capture edge and the latest flagged read settles within 30 ps of the measured close. Both
       clock phases stay long enough for clock_gen's pulses, because stepping the low phase could
       not reach the close without cutting the precharge (design notes).
     - Own rows window_band_flags, window_band_reads and window_close_gap at every corner and at
       ss, -40 C, beside the locked window rows.
   * - G3
     - The capture point and the shadow latch's close were constants from one tt run, used at every
       corner, and ERR came out at RDATA's clock-to-output instead of its own 0.80 to 0.89 ns at ss.
     - minor
     - The model bench measures the capture point, the shadow latch's close and the error
       register's clock-to-output at its own corner in the same run, and the model gives ERR its
       own time. The records and the ss model column were remade with them.
     - Bench model (row model_agreement), ``make records`` and the datasheet's model section.
   * - G4
     - read_path, window and mismatch ran the periphery from the supply, so the header drop and the
       rail's dips at the clock edges were left out of the access and window figures.
     - minor
     - The three benches run clock_gen, the decoder, the slices and the error tree from vddp
       through the macro's own power_switch with PD low. The access moved by 2% at tt and ss.
     - Rows access_typical, access_every_corner, the window rows and the mismatch rows.
   * - G5
     - The wake_ramp row allowed 8 ns, while the wake counter holds the clamps for only one period
       plus PD's setup when PD falls just before an edge (5.1 ns at 200 MHz). The window and
       mismatch runs started their first read from a discharged local bitline, and the slave's
       storage node kicks outside the rails at the clock edges.
     - minor
     - The wake_ramp row is held to 5.1 ns, the hold at 200 MHz, and the datasheet gives the
       fastest clock at which the ramp fits. The first read starts from precharged bitlines. The
       noise margin of the slave and the latch against the kicks is stated in the datasheet.
     - Row wake_ramp at every corner, and the datasheet's wake and noise-margin figures.
   * - H1
     - Read-path benches lumped other columns light; with real loads, a 0 read after a 1
       returned 1 unflagged under mismatch.
     - fatal
     - Wider latch reset and gbl precharge.
     - same_bitline_escapes rows, mismatch_escapes.
