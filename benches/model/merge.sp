* merge: local bitline at the merge gate's trip point to the set-dominant latch, and the capture clock to the flip-flop output, on the drawn slice with its cells

vdd vdd 0 {vdd}

* slice controls through inverters: precharge to 2.3 ns, latch reset to 2.2 ns, clk_s falling at 1.5 ns to
* capture the reset latch and again at 5.0 ns to capture the read
vpchsrc pchsrc 0 pwl(0 {vdd} 2.3n {vdd} 2.35n 0)
vrstsrc rstsrc 0 pwl(0 0 2.2n 0 2.25n {vdd})
vckssrc ckssrc 0 pwl(0 0 1.5n 0 1.55n {vdd} 2.0n {vdd} 2.05n 0 5.0n 0 5.05n {vdd})
* drivers sized as clock_gen's for one slice's pins (15, 4 and 0.8 fF), so the edges are as steep as in the macro
xdpch pchsrc pch_b vdd 0 inv wn=2u wp=4u
xdrst rstsrc sdl_rst vdd 0 inv wn=1u wp=2u
xdcks ckssrc clk_s vdd 0 inv wn=2u wp=4u

* the evaluating bitline falls linearly at the rate of the bitline stage; the other stays high
* the evaluating bitline is discharged by its real cells: eight on lbl0, cell 0 holding a 1 (written through
* its port, held on) and read from 2.8 ns by a wordline driver as the decoder's (0.5u/2.0u) with the 16 read
* gates and wire of a row; lbl1 has its eight cells unselected and stays precharged
vwwl wwl 0 {vdd}
vwbl wbl 0 {vdd}
vwblb wblb 0 0
vrwlsrc rwlsrc 0 pwl(0 {vdd} 2.8n {vdd} 2.85n 0)
xdrwl rwlsrc rwl vdd 0 inv wn=0.5u wp=2.0u
xrl rl0 rwl 0 0 sg13_lv_nmos w=6.0u l=0.13u
cw_rwl rwl 0 12.2f
xc0 wwl wbl wblb rwl lbl0 vdd 0 bitcell
xc1 wwl wbl wblb 0 lbl0 vdd 0 bitcell
xc2 wwl wbl wblb 0 lbl0 vdd 0 bitcell
xc3 wwl wbl wblb 0 lbl0 vdd 0 bitcell
xc4 wwl wbl wblb 0 lbl0 vdd 0 bitcell
xc5 wwl wbl wblb 0 lbl0 vdd 0 bitcell
xc6 wwl wbl wblb 0 lbl0 vdd 0 bitcell
xc7 wwl wbl wblb 0 lbl0 vdd 0 bitcell
cw_lbl0 lbl0 0 4.8f
xd0 0 0 0 0 lbl1 vdd 0 bitcell
xd1 0 0 0 0 lbl1 vdd 0 bitcell
xd2 0 0 0 0 lbl1 vdd 0 bitcell
xd3 0 0 0 0 lbl1 vdd 0 bitcell
xd4 0 0 0 0 lbl1 vdd 0 bitcell
xd5 0 0 0 0 lbl1 vdd 0 bitcell
xd6 0 0 0 0 lbl1 vdd 0 bitcell
xd7 0 0 0 0 lbl1 vdd 0 bitcell
cw_lbl1 lbl1 0 4.8f

xrd lbl0 lbl1 pch_b sdl_rst clk_s qb err vdd 0 slice_read
xnext qb 0 qnext vdd 0 nor2
cw_qb qb 0 5f
cl_err err 0 2f

.options method=gear reltol=1e-4
.save v(vdd) v(lbl0) v(xrd.sdl) v(clk_s) v(qb)
.tran 5p 6.5n uic

.control
set num_threads=1
run
let vh = v(vdd)[0]/2
meas tran merge trig v(lbl0) val=vh fall=1 targ v(xrd.sdl) val=vh rise=1
meas tran output trig v(clk_s) val=vh td=4.5n fall=1 targ v(qb) val=vh td=4.5n fall=1
let merge_ns = merge*1e9
let output_ns = output*1e9
echo "merge_ns = $&merge_ns"
echo "clock_to_output_ns = $&output_ns"
.endc
.end
