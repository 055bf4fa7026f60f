# Design notes

Failures met while designing rf16x16, each with its cause and fix. Figures name the run that showed them.

## Flip-flop clear came out as a 1
The first lean flip-flop (dffr) cleared its master through a NOR. Releasing clear while the clock was high
then set q to 1 with d tied low, because a NOR-cleared master stores the state of a captured 1 and the slave
is open in that phase. A wake counter built from it released hold as soon as PD fell, and REN or WEN could
have come out of the wake set. The master now clears through a NAND on the inverted clear, and q stays 0 for
a release anywhere in the clock cycle (transistor run of the cell at tt).

## Header inrush
With a 1 um pull-down on the header gate the inrush from VDD at wake was 16.5 mA at tt. A 0.3 um pull-down
turns the header on over about 2 ns, which gives 8.7 mA at tt and 4.6 mA at ss, and VDDP still settles within
4.5 ns at ss (power_switch bench).

## Clock path too slow for the address change
In the first clock_gen, rwl_en and pch_b came off the heavily loaded buffered clock and fell only about 50 ps
before the read address changed. rwl_en now comes straight from the CLK pin, the control logic has its own
first inverter, and the precharge pull-down is wider (clock_gen bench, every corner).

## Read access over 1.2 ns at tt
The first whole read path read 1.25 ns at tt (read_path bench): rwl_en rose 0.79 ns after the clock, because
the precharge pulse was sized to outlast the whole decoder, and the row gate took the enable on its slowest
input. The row gates hold the enable, so the pulse only has to outlast the predecode by 100 ps and the bitline
precharge. The chain was shortened by four stages, and the enable moved to the row gate's input next to the
output. rwl_en now rises 0.61 ns after the clock at tt and 0.98 ns at ss, still 100 ps or more after the
predecode settles at every corner, and the access reads 1.04 ns at tt.

## Latch reset overlapping the evaluate phase
After that change the reset pulse of the set-dominant latch ended after rwl_en rose at ss and sf. The reset
now comes from a NOR of two chain taps with a wide pull-down, so it ends a stage before rwl_en rises at every
corner (clock_gen bench). Before that, a runt reset pulse (0.76 V peak) from a NOR of two close taps had been
replaced by a wider pulse.

## Precharge and latch reset too slow in slice_read
With 0.4 um bitline precharge devices and a 0.3 um NAND pull-down, LBL took 240 ps and GBL 300 ps to reach
95% at tt, and at ss the latch never reset after a read of 1 because GBL came high late in the reset pulse.
The bitline precharge is 0.8 um, the GBL precharge 0.6 um, the NAND pull-down 0.5 um and the reset stack
0.5 um (slice_read block bench at tt, ss and ff).

## Capture point of the main flip-flop too early
The first main flip-flop captured 80 ps before its clock edge: its input stage had the clocked NMOS on top,
so the internal node sat a threshold below the rail, and the latch nodes were loaded by the XOR. The clocked
device moved to the bottom, the input NMOS grew and the XOR shrank to minimum, which gives 57 ps at tt
(capture bench). At ss it reads 83 ps, outside the 20 to 80 ps band, which is on the pending list.

## Keeper slowing the discharge at sf
With keepers of 0.5 um length the discharge at sf was 14.7% slower than with none. At 0.8 um it is 10.7%,
under the 20% budget, and the keeper still holds LBL within 1 mV of the rail for 10 ns at fs with seven
leaking cells (scratch keeper runs at sf and fs).

## Whole-macro runs too slow
The first whole-macro run (wake bench at tt, 31 ns, 20 ps steps, reltol 1e-4) took 26 minutes, which puts a
106 ns checkerboard past its 60-minute limit. An operating point of the awake macro needed gmin stepping and
did not finish in 10 minutes, so every whole-macro bench starts from the operating point with PD high, where
the periphery is collapsed. The whole-macro benches use 50 ps steps with the default tolerance, about twice as
fast on an 8 ns run, and timing figures come only from the read-path benches with 10 ps steps and reltol 1e-4.

## Latch reset lost under mismatch at cold ss
In the first mismatch run at ss (200 samples, 1.08 V, -40 and 125 C), five samples at -40 C read a 1 for a
stored 0. The read of a 1 one cycle earlier left the set-dominant latch set, and its reset pulse rose slowly
(a NOR with 1.6 um series PMOS into about 20 fF) while GBL only came high late in it, so the latch output
reached 0.40 V, above the trip point that mismatch had moved, and crept back to 1. The reset NOR now has
3.2 um PMOS, the first chain stage that feeds it is twice as wide, and the reset stack is 0.7 um. Sample 21
at -40 C then resets the latch to 0 about 200 ps after GBL rises (rerun of that sample's deck).

## Inputs held high back-feed the collapsed rail
The wake bench with REN, WEN, the write address and data held high through power-down (held = 1, ss)
settled VDDP at 844 mV in power-down, against 233 mV with the inputs low. The input flip-flops take their
pins straight onto transmission gates, whose PMOS junctions then conduct from the pin into the collapsed
rail, so the current comes from the core's drivers rather than from VDD. Every pin now lands on a
gate: a minimum inverter on VDDP ahead of each address and data flip-flop (whose outputs are taken in the
other sense), two for REN and WEN (whose registers clear to 0), and one ahead of the write-enable latch in
clock_gen, which stores the complement. The leakage bench now counts VDD and every pin driver together. At
tt with the clock and every input held high it reads 0.0120 uA, with VDDP at 185 mV, against 0.0119 uA and
159 mV with everything low (`signoff sim` of the leakage bench at tt, held = 0 and 1).

## Operating point of the collapsed periphery at sf
In the sign-off run of commit fa8f7fe the checkerboard at sf spent its whole 60 minutes in the operating
point: with PD high at -40 C the periphery nodes hang on leakage alone, the matrix went singular (shadow latch
nodes of column 14), and gmin and then source stepping did not finish. The same run passed at tt, ss, ff and
fs. A shunt of 1e12 ohm on every node did not help within two minutes. The checkerboard now starts with uic
from the stored array and every other node at 0, the collapsed state itself, which simulated the first 4 ns
at sf in 42 s. With that start the checkerboard bench of commit de1e08e wrote and read with no wrong bit
and no flag at all five corners, in 11 to 17 minutes a run. The wake and leakage benches keep their operating-point start, which converges at the corners
they run (tt, ss, and ff at 125 C), because their rows depend on the settled power-down rail.

## Read slice wider than the array pitch
The array's wire loads assumed a 2.6 um column. The drawn slice_read needs 3.81 um: the master input stage
and the latch need six vertical signals at once (clk_s, ckb, sdl, m, mb, gbl) besides the VSS and VDDP rails,
and only four Metal2 tracks with room for vias fit between the rails at 2.6 um. The wordline, clock, precharge
and latch-reset wire loads of the macro and its benches were recomputed for a 3.81 um pitch (12.2 fF per
wordline, 16.2 fF per slice-wide control). Reaching 2.6 um would take the spine signals to Metal3.

## Capture point of the extracted slice
The first drawn slice_read passed DRC and LVS, but its extracted capture point was 140.2 ps at ss, 128 ps at
sf and 84 ps at tt, against 20 to 80 ps (a whole `signoff run` of the slice_read configuration on the
first drawn cell). The schematic had read 71 ps at ss. Runs of the extracted
netlist with one change each showed the cause: m, the master's output, ran 20 um down the cell to the slave
and carried 10 fF, with about 1 fF of coupling each to sdlb and shb, which fall as sdl rises, so m rose late
and the clocked pull-up restored mb after the clock fell. Removing m's wire capacitance alone gave 100 ps. A
wider master inverter, a wider local clock inverter or a longer feedback pull-up alone moved it by under 5 ps.
Four attempts to mend it are recorded here, each on the drawn cell with `signoff sim` of the capture bench
at every corner.

1. The slave transmission gate moved under the master inverter, so m is short and q takes the long track.
   The set device grew to 1.2 um for a faster sdl, the local clock inverter doubled, and a second 0.7 um
   input stack was added. The capture point was 118 ps at ss, 101 ps at sf, 72 ps at tt, 44 ps at ff and
   47 ps at fs.
2. On top of that, the second input stack was clocked by ckd, a copy of clk_s delayed by two small inverters
   inside the cell, so that it keeps pulling mb down briefly after the pin's edge. At 0.7 um the master
   captured 51 ps after the edge at ff, at 0.3 um 16 ps before it at fs, and at 0.22 um 80.2 ps before it at ss.
3. A 0.26 um delayed stack with a 0.45 um first delay P put every corner inside the band (44.8, 79.7, 34.6,
   77.3 and 36.9 ps at tt, ss, ff, sf and fs). The whole sign-off run of commit bbbb671 then failed three
   locked rows that the schematic meets: at tt the shortest window period left one late read unflagged and
   captured undecided, because q now carried 12.8 fF through a 0.15 um transmission gate and settled late,
   and mismatch sample 70 at ss and -40 C read a 1 for a stored 0, because gbl, loaded by the wider set
   device and its drawn wire, no longer reached 95% during the precharge pulse at ss, so the latch was not
   reset (the capture bench at ss found no gbl precharge or latch reset edge either).

4. The slave (inverter, feedback and transmission gate) moved right above the master, so m and q are both
   short wires (3.5 and 2.9 fF; here and below, the extracted netlist's capacitances on the net, summed), and
   qb, driven by the slave's 0.6/0.3 um inverter, takes the long track down to the error gate, where a minimum
   inverter makes the gate's own copy of q. This alone left the capture point at 84 ps at tt. Runs of that
   extracted netlist at tt with one group of capacitances removed each gave 71 ps without m's, 58 without
   sdl's, 61 without mb's, 59 without clk_s's and ckb's, and 33 without any, so no single wire sets it in a
   cell this tall and narrow. The delayed stack of attempt 3 came back, now above the main input stack instead
   of between it and the latch, so that the main input gates keep short sdl wires of equal length to the
   shadow's (sdl 7.8 fF against 9.1 fF in attempt 3). The first delay P grew to 0.7 um, because at 0.45 um the
   slow P of fs stretched the delay and the master captured under 20 ps before the edge there. gbl now carries
   10.3 fF, so its precharge device grew from 0.6 to 1.0 um, which brings it to 95% inside the precharge pulse
   at every corner (500 ps of a 644 ps pulse at ss). Widths were first tried by editing the widths in the
   extracted netlist and running ngspice on the capture bench's deck, then drawn and run with `signoff sim`:
   0.25 um gave 19.2 ps at fs, and 0.23 um 20.9 ps at fs and 77.7 ps at sf. The spread between sf and fs
   stayed near 56 ps for every stack width, first P width and main stack width tried, against a band 60 ps
   wide. After the master's input P stack grew (next section), 0.23 um captured 82.7 ps before the edge at sf,
   and the stack went to 0.26 um: 68.9, 42.2, 26.8, 76.0 and 22.6 ps at ss, tt, ff, sf and fs (`signoff sim`
   of the capture bench at each corner). The margins at sf and fs are 4 and 2.6 ps.

The capture bench itself changed on the way. Its precharge and reset pulses were fixed sources with the
widths of tt, so at ss the latch reset had about half the time it has in the macro, where clock_gen
stretches the pulses with the corner (644 ps of precharge at ss). It failed the first slice of attempt 4 at ss
for that reason alone. The bench now takes clk_s, pch_b and sdl_rst from the macro's clock_gen, with the other
15 slices as lumped pin loads taken from the pin figures the bench prints at tt, and finds the capture point
and the shadow's closing point by bisection to 2 ps (9 and 8 runs) instead of a sweep (about 20 and 13 runs),
which halves its run time. The clock_gen bench's clk_s, pch_b and sdl_rst loads follow the drawn slice too
(15 fF of clock pin a slice instead of 3 fF); clock_gen was not resized. The first lumped reset load took
1.3 fF a slice from an estimate of the gate; the bench now prints the reset pin's charge too (0.8 fF at tt
in the run that set the loads, 0.95 fF in the sign-off run of commit ee30e82 with the lighter lumped load),
and both benches use 0.8 fF. That figure integrates the pin current from 150 ps before to 250 ps after the
reset pulse's rising edge, which at ff (0.04 fF) and fs (0.48 fF) takes in the pulse's falling edge too, so
it only stands at tt, ss and sf; no row judges it.

## Master kept an old 1 in the shortest window cycles
With the delayed stack drawn, the window sweep on the extracted slice left one late read unflagged at ss and
fs (`signoff sim` of window at both corners). A probe of that run showed the master's mb still at 0.5 V at the
capture edge of the shortest cycle: the previous read had pulled it low, and after sdl was reset only the
0.15 um input P stack pulled it back up, now against 5.4 fF (the drawn mb wire and the delayed stack's drains)
instead of the schematic's couple of fF. The master therefore held the old 1, q matched the shadow and no flag
was raised. The master's input P stack grew to 0.29 um (the widest that keeps the narrow devices' drawn pitch;
0.3 um broke the gate and Metal1 spacing), and the shadow's with it so both load sdl alike; the window sweep
with those widths then met every row at ss and fs. A wider local clock N (0.4 um), tried first, did not help.

## Kit rules met while drawing slice_read
Each was found by the kit's DRC deck on the drawn cell and mended in the layout script.
- A 0.492 um track pitch put shapes off the 5 nm grid; the tracks are 0.49 um apart and the latch centre is snapped.
- Narrow PCell heads carry only 0.26 by 0.16 um of Metal1, under the 0.09 um2 minimum (M1.d), so the script widens
  the Metal1 on heads that have no wire.
- The sdlb contact of the latch's hold device sat next to the 0.7 um reset head (Cnt.e, Gat.d, M1.b); the hold device
  got its own row.
- A gate contact moved off its gate line with a narrow poly neck left a notch (Gat.a, Gat.b); the step is full width.
- In the merge NAND the moved lbl0 contact came close to the lbl1 poly (Gat.b) and the N-side nd wire hit the P rail
  head (M1.b); a flat 0.21 um pad and a Metal1 jumper fix them.
- The q contact of the slave inverter was too close to its wide P head (M1.b); q drops below the inverter.
- Taps need 0.41 um from the nearest transistor (pSD.d).
- Three slices side by side showed implant and well faults at the abutment (pSD.a, pSD.b, NW.b1): the P implant runs
  to the right edge and through the tap rows, the substrate tie's implant starts at x = 0, and the N-well starts at
  1.8 um. The kit's ntap1 PCell draws nBuLay, which brings in the NBL rules, so both taps are drawn by hand.

## Held write that could not show a write
A last read of the benches found that the write held on the pins in the wake bench (held = 1) and in the
power-down entry bench, meant as row 3's inverse, carried the even bits high, which is the word row 3 already
holds for pattern 0. A write that got through would then have left the array as it was, and the retention
rows could not have caught it. Both benches now hold the odd bits high, the true inverse, and each was run
again at ss with `signoff sim` (wake with held = 1, and entry).

## Bitline capacitance read at half swing
The model bench first took the local bitline's capacitance as the mean of its small-signal value at full and
at half swing, and read 52.4 fF at tt against 11.2 fF at full swing. At half swing the merge NAND sits at its
trip point, and its gain multiplies the gate capacitance of its input, which the discharge crosses far too
fast to charge. The bench now averages the full and three-quarter swing (11.2 fF at tt), and the model's sum
of stages came within 1.2% of the extracted read path at tt (`signoff sim` of bench model at tt).

## Merge deck flip-flop not started at ss
The merge deck of the model bench starts from all nodes at 0 and captured the reset latch with a first clock
edge at 0.3 ns. At ss the slice flip-flop had not settled by then, q stayed near 0.8 V, qb never fell at the
measured edge and the clock-to-output measure failed. The first capture now comes at 1.5 ns, and the read
ramp and second capture follow one nanosecond later (merge deck at tt and ss).

## Model run at the wrong operating point
The first model run at ss read 1.293 ns against 1.819 ns on the transistors (28.9%). Its parameters had been
measured at ss, 1.08 V and 125 C, but the model's supply and temperature still defaulted to 1.2 V and 27 C, so
every stage was scaled to a faster point. The model now starts at the operating point of its parameters,
and recomputes its timing at every rising edge, so a testbench that sets the supply at time 0 cannot race it.
The same run then read 1.774 ns (2.5%).

## Controller figures lost in the clock-tree step
The controller's SDC reads the macro's pin timing from flow/macro_pins.tcl. The stock flow sources the SDC
inside a procedure, so the array was local to it, and the clock-tree step stopped with "can't read
macro_pins(ss,clk_pin_ff)". The SDC now sources the figures at global level (flow/run.sh).

## Thin setup slack from ERR
The first controller gated the load enable of every issue register with the macro's ERR, which arrives half a
cycle before the edge. Setup slack at the slow corner was 0.09 ns on macro_err to macro_wdata. ERR now gates
only REN, WEN and the queue, and the address and data registers load without it; the slack rose to 0.18 to
0.25 ns (flow/run.sh).

## Clock switch left untimed
OpenSTA inferred no clock gating check on the OR gate that makes macro_clk, and plain data checks on its
divider input paired the wrong edges (a false -3.32 ns setup and a hold that always passed). Two data checks,
one on each edge of clk at the gate, moved to the right edges by a multicycle setting through the divider pin,
now time the rule that the divider may change only while clk holds the gate's output high (worst margin
0.19 ns at the fast corner).

## Same-row write one edge after its read
Issuing the write of a same-cycle read and write of one row one edge after the read would overwrite the row
before the read's ERR is known, and a replay would then return the new word. The write now waits for the
read's ERR, three macro edges after the read, which the write-hold rule already gives.

## Icarus and the reset test
Icarus 13 returns 1 from $isunknown of a concatenation of three or more items even when every bit is known,
so the controller testbench counts unknown bits with a reduction XOR. The first reset test missed a clock
divider with no reset, because macro_clk is unknown only before the first rising edge; it now samples the
outputs at release and at the falling edge after it too.

## Replay run counted its edges from the wrong one
The replay bench's post script first counted reads from the third rising edge, as the checkerboard does, and
found no falling edge after edge 7. Here PD falls before the first edge, so the first read is at edge 2; the
post now starts there (`--first 2`).

## Pin timing judged at the registers' metastable point
The first bisection of the setup and hold at the pins judged a data edge only by whether the block did its
job in that cycle. The boundary was then the input register's metastable point, which moved by several
picoseconds with the step (REN rising setup passed at 26.4 ps with a 20 ps step and failed at 29.1 ps with
10 ps). A data edge now also has to leave each register that moves settling at most 10% later than in a
clean run, and each register that holds disturbed by under 10% of the supply; the brackets widened by 2%
or 2 ps then gave the same verdict at a 10 ps step. A later run still failed that check on REN rising hold,
because consecutive tests on one pin were coupled: after a failing test the next one started from the wrong
value. A quiet edge now comes before every test, which lengthened the main run from 9 to 13 cycles.

## Merge delay measured on an ideal bitline ramp
A read of the change before landing found that the model bench's merge deck drove the local bitline from a
voltage source, a straight ramp at twice the bitline stage's time, so the merge gate saw neither the cells'
load nor the real shape of a discharge. The deck now discharges the bitline through its eight cells, the
selected one read by a wordline driver of the decoder's size with a row's read gates and wire, and the other
bitline keeps its own eight unselected cells. The merge delay at tt fell from 0.329 to 0.265 ns, and the
model's error against the extracted read path rose from 1.2% to 4.5%, still under the 5% aimed for
(`signoff sim` of bench model at tt). The model now reads a little fast, because the bitline stage counts
from the wordline's half swing while the cell only conducts well later in the edge.

## Far local bitline under-counted
The schematic column gave both local bitlines 4.8 fF of wire, while a slice below sixteen cells leaves the
far group's bitline running past the near group's eight cells. The drawn column puts the slice under rows 0
to 15, so lbl0 runs from row 0 over all sixteen cells and row 0 is the slowest read. Its extraction gives
lbl0 12.0 fF and lbl1 10.5 fF of wire with the slice's share (`signoff extract` of the column), and every
timing bench reads row 0 on the extracted column. A mid-column slice would have made both bitlines eight
cells long, but the drawn slice takes both bitlines at its top edge, so the lower group's bitline would
have had to cross the slice's own 46.5 um.

## Read access on the extracted column
With lbl0 at the drawn column's load, the read path read about 1.19 ns at tt and 1.92 ns at ss (row 0 with
9.6 fF on lbl0 in a copy of the read_path bench), 1% and 4% inside the access limits. Three changes won the
time back, each measured on that copy at tt and ss:
- Wordline: the row gates' N went from 0.6 to 1.2 um and the driver from 0.5/2.0 to 0.75/3.0 um (its N later
  to 1.5 um, see "Latch left set at fs"), because
  wlb fell through three minimum devices in series into the driver, and rwl_en's nand got a 5 um P for the
  added load. rwl_en to rwl0 went from 145 to 107 ps at tt, and the access from 1.187 to 1.138 ns.
- Read port: the cell's read devices went from 0.4 to 0.6 um, then to 0.8 um once the column was drawn
  (55 and 25 ps at tt, 100 and 45 ps at ss).
- Address path: the predecode had been driven by the address flip-flops' output NOR, which rose 110 ps after
  the slave node under the predecode load. The full read path then showed rwl_en only 95 ps after the old
  row's predecode fell at ff, under the 100 ps that the precharge pulse keeps (the clock_gen bench's replica
  had said 142 ps, because it used a lighter, faster predecode). Two inverters from the slave node now drive
  the predecode, the predecode inverters are 0.9/1.2 um with 6 fF of estimated wire each, and the chain's
  last stage is 0.6/1.2 um instead of 1.0/2.0 um. That brought the ff margin to 107 ps on the read path and
  104 ps in the clock_gen bench, at a cost of 21 ps of access at tt.

## Periphery behind the header in the timing benches
read_path, window and mismatch had run the periphery from the supply. Behind the header, the rail dips by
about 20 mV at the clock edge at tt, and the access moved by 2% at tt and ss (read_path before and after on
one tree: 1.054 to 1.075 ns at tt, 1.696 to 1.731 ns at ss). A wordline driver with a 4.0 um P took only
3 ps more off at tt, so it was not kept.

## Window sweep could not reach the close by stepping the period
Both clock phases must outlast clock_gen's delay chain, at least about 0.68 ns each at tt, or the next
precharge and latch reset are cut, which leaves no period short enough to put a full-speed read at the
shadow latch's close. The window bench now slows a read by its row select instead (a select that returns
at a set time after the edge), so the precharge and reset stay whole at every period.

## Late set taken for the next read
The first run of the new sweep showed read 1 settling 1233 ps early instead of 300 ps. The window script
searched for the latch rising from the clock pin's edge, and read 0's set, 2 ps after the close, fell in
that search. A read's settle is now searched from the end of its own latch reset pulse.

## Select racing the wordline enable at ss and -40 C
A select edge 200 ps after the clock edge crossed mid-swing only 7 ps after rwl_en fell. No wordline glitch
showed (0.6 mV), but the select now moves 300 ps after the edge.

## Column drawing
The first column ran the bitlines on Metal2, where the via stacks of the cell blocked every track, so the
bitlines went to Metal4 and the supplies to Metal5. Its first Metal4 order put lbl0 between wblb and lbl1
and gave it 23.1 fF; spreading the tracks brought it to 11.9 fF. A first version had row 8 slower than row
0, because lbl1 feeds the merge NAND's bottom device and its extension ran beside the NAND output. After the
extension was rerouted, row 0 was 1 to 9 ps slower than row 8 depending on the corner (0.6 um read port, column bench with row 8
read, each corner). Kit rules met on the way: the tie diffusion's minimum area, widened poly too close to
contacts, Metal1 end caps and minimum area at contacts and vias, poly slivers where gate lines entered an
off-centre pad, the P implants of mirrored rows (now run to the cell edge), and row 15 against the slice's
N-well (a 0.1 um gap).

## Latch left set at fs
With the wider wordline driver and the 0.8 um read port, the checkerboard at fs read every row but the first
two as all ones (232 wrong bits), while every other corner passed. The old row's wordline turns off through
the row gate's enable P, which charges the driver's gate, and then the driver's N. With a 0.5 um enable P
into a 3.75 um driver and a 0.75 um driver N, at fs (slow P) the old wordline fell 250 ps after the precharge
had started. The precharge then fought the still-open read port, GBL rose only 104 ps before the latch reset
ended, and the reset, which only acts while GBL is high, left sdl at 0.55 V, where the latch's hold brought it
back to 1. The enable P is now 0.75 um (an extra device beside the nand3, whose other P devices only switch
while the enable is low and went down to 0.15 um), and the driver N 1.5 um. GBL now rises 127 ps before the
reset ends at fs; 104 and 107 ps failed and 109 ps passed (read_path copy with sdl, gbl and the reset saved,
row 0 read after a read of 1). It cost 15 ps of access at tt and 24 ps at ss.

## Mismatch operating point behind the header
The first sign-off run with the periphery behind the header lost one of the 200 mismatch runs (ss, -40 C,
sample 5): with gmin stepping switched off, source stepping did not find the operating point and the
transient stopped at its first point. With gmin stepping on again, all 200 samples ran (0 escapes, least
window slack 3.358 ns at -40 C, sample 11), at 22 CPU-minutes for the 200 (`signoff sim` of mismatch at ss).

## Model bench parameters overridden
The first step-check run of the model bench gave the same figures at half the step, because the deck
rewriting put the bench's parameters before the deck's own `.param` lines, and ngspice keeps the last
definition. The parameters now go after the netlist, and a test covers the order.

## Model bitline deck on the drawn column
With the extracted column in the bitline deck, the write driver could not hold the write bitlines against
sixteen open cells in the operating point; both sat at 0.41 V and the read current came out near zero. The
deck now drives the column's write bitlines from sources.

## Shadow latch close sensitive to the step
In the model bench's capture deck the shadow latch's close moved 2.3% between a 10 ps and a 5 ps step. The
deck now runs at 5 ps, where halving the step moved it 0.13% (model bench at tt with `--at step=0.5`). Loop
counters made with `let` were also lost each time a transient opened a new plot, so they are `set` variables.

## Latch left set after a read of 1 under mismatch
The window and mismatch benches stood in for the other fifteen columns with their schematic input
devices, which put less than a third of the extracted column's charge on clk_s and two thirds on pch_b
(pin-charge deck at ss and -40 C, outside the sign-off run). With each net loaded as fifteen extracted
columns, mismatch at ss, 1.08 V and -40 C read the 0 after a 1 as 1 with ERR low in 3 of 100 samples, and
so did the new bench mismatch_same_bitline (row 1's 1, then row 0's 0, both on lbl0); at 125 C every read
was right. The latch reset acts only while gbl is high, and gbl returns only once lbl0 is precharged again
and the merge NAND has fallen. In the failing samples sdl was still at 0.33 to 0.37 V with sdlb near 0
when sdl_rst ended, so the hold pull-up restored the 1, and the flip-flop and the shadow latch both took
it. The same bench failed 21 of 100 samples at fs (gbl high for only the last 113 ps of a 218 ps reset,
sdl at a median 0.50 V at its end) and 1 of 100 at tt.

Tried on the extracted netlists with their widths edited, 100 samples at ss and at fs (`signoff sim` runs
rerun by hand):
- a longer hold pull-up (0.8 um) or a wider sdlb P (0.6 um): under 0.03 V less on sdl at fs.
- the reset ended later by a weaker NOR pull-down (0.6 um): rwl_en came 10 ps earlier through the lighter
  chain taps and the predecode guard failed at ff.
- the reset from a NAND of ck and d5 and an inverter, with sharp edges: without the NOR's load the chain
  ran 50 to 100 ps faster and the ordering failed at tt, ff and fs.
- a wider row-gate enable P (1.2 um), turning the old wordline off sooner: 23 ps more access at tt, 35 ps
  at ss.
- the reset NOR with d6 on its outer P, so its rise is sharper: sdl at fs 0.08 V lower. With the two
  changes below it put the window sweep's read 50 ps before the capture edge on the main flip-flop's
  metastable point at ss (next note), so it was not kept.

The reset stack went from 0.7 to 1.0 um and the gbl precharge from 1.0 to 1.3 um, both drawn. On the drawn
column, 100 samples each (`signoff sim` of mismatch_same_bitline at ss and fs, rerun by hand with the latch
nodes saved), sdl at the end of the reset is at most 0.056 V at ss and -40 C (0.37 V before),
0.047 V at 125 C, and 0.309 V at fs (median 0.139 V, against 0.75 and 0.50 V before), with no escape.
The benches that lump the slices' pins follow the new slice: pch_b 4.3 and sdl_rst 1.1 fF a slice at tt
(capture bench). The drawn slice's capture point is 77.1 ps at sf and 21.7 ps at fs (77.0 and 21.6 ps in
the sign-off run of commit 9ae2ba0), 2.9 and 1.7 ps inside the 20 to 80 ps band (sign-off run of commit
5026224). The shadow latch's close came 11 to 20 ps earlier: 11.9 and 11.2 ps after the slice clock's rise at
tt and ss in the model bench (22.4 and 31.1 ps before), and -11.1 ps at ss in the window bench (-31.4 ps with
the old slice and the same loads). The window rows and the mismatch slack (at least 3.34 ns) hold; the
cause was not traced. At ff the window bench's bisection then placed one read so late that the next
precharge cut it and the latch never set, and the bench failed on the missing measure; such a read now
counts as lost, as a read that sets too late does.

## Main flip-flop slow to resolve at ss
With the macro's clk_s load in the window bench, clk_s falls at the slice over about 250 ps at ss and ckb
reaches half swing 300 ps after it. A read settling 38 ps before the capture edge then left the master's
mb at 0.6 V and q at 0.6 V for over a nanosecond, so q was undecided when the window closed and the read
counted as captured wrong and unflagged (window sweep at ss with the reset NOR change above). qb, which drives
RDATA, stayed a full 0. The hold loop of minimum stacked devices has little gain near 0.6 V at 1.08 V. The
same read placed 37.8 and 39.2 ps before the edge, with one of the two slice changes each, was captured as
1. The window rows hold on the final circuit, but a read that lands within about a picosecond of the capture
point at ss can leave q undecided at the close.
