* merge: local bitline at the merge gate's trip point to the set-dominant latch, and the capture clock to the flip-flop output, on a bitslice column read through row 0

.param tmax=5p
vdd vdd 0 {vdd}

* slice controls through inverters: precharge to 2.3 ns, latch reset to 2.2 ns, clk_s falling at 1.5 ns to
* capture the reset latch and again at 5.0 ns to capture the read
vpchsrc pchsrc 0 pwl(0 {vdd} 2.3n {vdd} 2.35n 0)
vrstsrc rstsrc 0 pwl(0 0 2.2n 0 2.25n {vdd})
vckssrc ckssrc 0 pwl(0 0 1.5n 0 1.55n {vdd} 2.0n {vdd} 2.05n 0 5.0n 0 5.05n {vdd})
* drivers sized as clock_gen's for one slice's pins (15, 4.3 and 1.1 fF), so the edges are as steep as in the macro
xdpch pchsrc pch_b vdd 0 inv wn=2u wp=4u
xdrst rstsrc sdl_rst vdd 0 inv wn=1u wp=2u
xdcks ckssrc clk_s vdd 0 inv wn=2u wp=4u

* Row 0 is written to 1 and rows 1 to 15 to 0 through the write port, then row 0 is read from 2.8 ns by a
* wordline driver of the decoder's size (0.75u/3.0u) with the other 15 cells and the wire of a row.
* The bitline is discharged by the column's own cells and carries the column's own load.
vwdsrc wdsrc 0 pwl(0 {vdd} 1.0n {vdd} 1.05n 0)
vwwl0src wwl0src 0 pwl(0 {vdd} 0.1n {vdd} 0.15n 0 1.9n 0 1.95n {vdd})
vwwlsrc wwlsrc 0 pwl(0 {vdd} 0.1n {vdd} 0.15n 0 0.9n 0 0.95n {vdd})
xdwd wdsrc wd vdd 0 inv wn=0.6u wp=1.2u
xdwwl0 wwl0src wwl0 vdd 0 inv wn=0.5u wp=2.0u
xdwwl wwlsrc wwlo vdd 0 inv wn=1.0u wp=4.0u
vrwlsrc rwlsrc 0 pwl(0 {vdd} 2.8n {vdd} 2.85n 0)
xdrwl rwlsrc rwl0 vdd 0 inv wn=0.75u wp=3.0u
vwwlldsrc wwlldsrc 0 pwl(0 {vdd} 0.05n {vdd} 0.1n 0 0.5n 0 0.55n {vdd})
xdwwlld wwlldsrc wwlld vdd 0 inv wn=1.0u wp=4.0u
xr0c0 wwlld vdd 0 rwl0 vdd vdd 0 bitcell
xr0c1 wwlld vdd 0 rwl0 vdd vdd 0 bitcell
xr0c2 wwlld vdd 0 rwl0 vdd vdd 0 bitcell
xr0c3 wwlld vdd 0 rwl0 vdd vdd 0 bitcell
xr0c4 wwlld vdd 0 rwl0 vdd vdd 0 bitcell
xr0c5 wwlld vdd 0 rwl0 vdd vdd 0 bitcell
xr0c6 wwlld vdd 0 rwl0 vdd vdd 0 bitcell
xr0c7 wwlld vdd 0 rwl0 vdd vdd 0 bitcell
xr0c8 wwlld vdd 0 rwl0 vdd vdd 0 bitcell
xr0c9 wwlld vdd 0 rwl0 vdd vdd 0 bitcell
xr0c10 wwlld vdd 0 rwl0 vdd vdd 0 bitcell
xr0c11 wwlld vdd 0 rwl0 vdd vdd 0 bitcell
xr0c12 wwlld vdd 0 rwl0 vdd vdd 0 bitcell
xr0c13 wwlld vdd 0 rwl0 vdd vdd 0 bitcell
xr0c14 wwlld vdd 0 rwl0 vdd vdd 0 bitcell
cw_rwl rwl0 0 12.2f

xcol wwl0 wwlo wwlo wwlo wwlo wwlo wwlo wwlo wwlo wwlo wwlo wwlo wwlo wwlo wwlo wwlo
+ rwl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ wd pch_b sdl_rst clk_s qb err vdd vdd 0 bitslice
xnext qb 0 qnext vdd 0 nor2
cw_qb qb 0 5f
cl_err err 0 2f

.options method=gear reltol=1e-4
.save v(vdd) v(xcol.lbl0) v(xcol.xrd.sdl) v(clk_s) v(qb)
.tran {tmax} 6.5n uic

.control
set num_threads=1
run
let vh = v(vdd)[0]/2
meas tran merge trig v(xcol.lbl0) val=vh fall=1 targ v(xcol.xrd.sdl) val=vh rise=1
meas tran output trig v(clk_s) val=vh td=4.5n fall=1 targ v(qb) val=vh td=4.5n fall=1
let merge_ns = merge*1e9
let output_ns = output*1e9
echo "merge_ns = $&merge_ns"
echo "clock_to_output_ns = $&output_ns"
.endc
.end
