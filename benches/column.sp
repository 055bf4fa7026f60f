* column: read of row 0, the far end of lbl0, on the drawn column alone, word line to set-dominant latch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include ../cells/inv.sp
.include ../cells/bitslice.sp

vvdd vdd 0 {vdd}
vvddp vddp 0 {vdd}
vhigh high 0 {vdd}

* precharge and latch reset until 1 ns, row 0's read word line from 1.5 ns, slice clock falling at 3 ns
vpch pch_in 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
vrst rst_in 0 pwl(0 0 1n 0 1.05n {vdd})
vclk clk_in 0 pwl(0 0 3n 0 3.05n {vdd})
vrwl rwl_in 0 pwl(0 {vdd} 1.5n {vdd} 1.55n 0)
xdpch pch_in pch_b vddp 0 inv wn=1u wp=2u
xdrst rst_in sdl_rst vddp 0 inv wn=1u wp=2u
xdclk clk_in clk_s vddp 0 inv wn=2u wp=4u
xdrwl0 rwl_in rwl0 vddp 0 inv wn=1u wp=2u

* the other 15 bits of row 0: 12 um of read gates (about 15 fF) and their drawn word line segments (14 fF)
crwl0 rwl0 0 30f

* every other word line held low, and write data 0
xdrwl1 high rwl1 vddp 0 inv wn=1u wp=2u
xdrwl2 high rwl2 vddp 0 inv wn=1u wp=2u
xdrwl3 high rwl3 vddp 0 inv wn=1u wp=2u
xdrwl4 high rwl4 vddp 0 inv wn=1u wp=2u
xdrwl5 high rwl5 vddp 0 inv wn=1u wp=2u
xdrwl6 high rwl6 vddp 0 inv wn=1u wp=2u
xdrwl7 high rwl7 vddp 0 inv wn=1u wp=2u
xdrwl8 high rwl8 vddp 0 inv wn=1u wp=2u
xdrwl9 high rwl9 vddp 0 inv wn=1u wp=2u
xdrwl10 high rwl10 vddp 0 inv wn=1u wp=2u
xdrwl11 high rwl11 vddp 0 inv wn=1u wp=2u
xdrwl12 high rwl12 vddp 0 inv wn=1u wp=2u
xdrwl13 high rwl13 vddp 0 inv wn=1u wp=2u
xdrwl14 high rwl14 vddp 0 inv wn=1u wp=2u
xdrwl15 high rwl15 vddp 0 inv wn=1u wp=2u
xdwwl0 high wwl0 vddp 0 inv wn=1u wp=2u
xdwwl1 high wwl1 vddp 0 inv wn=1u wp=2u
xdwwl2 high wwl2 vddp 0 inv wn=1u wp=2u
xdwwl3 high wwl3 vddp 0 inv wn=1u wp=2u
xdwwl4 high wwl4 vddp 0 inv wn=1u wp=2u
xdwwl5 high wwl5 vddp 0 inv wn=1u wp=2u
xdwwl6 high wwl6 vddp 0 inv wn=1u wp=2u
xdwwl7 high wwl7 vddp 0 inv wn=1u wp=2u
xdwwl8 high wwl8 vddp 0 inv wn=1u wp=2u
xdwwl9 high wwl9 vddp 0 inv wn=1u wp=2u
xdwwl10 high wwl10 vddp 0 inv wn=1u wp=2u
xdwwl11 high wwl11 vddp 0 inv wn=1u wp=2u
xdwwl12 high wwl12 vddp 0 inv wn=1u wp=2u
xdwwl13 high wwl13 vddp 0 inv wn=1u wp=2u
xdwwl14 high wwl14 vddp 0 inv wn=1u wp=2u
xdwwl15 high wwl15 vddp 0 inv wn=1u wp=2u
xdwd high wd vddp 0 inv wn=0.6u wp=1.2u

xcol wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wd pch_b sdl_rst clk_s qb err vdd vddp 0 bitslice

* the flip-flop's output into the isolation gate, err into the error tree
cqb qb 0 6f
cerr err 0 8f

* row 0 holds 1 over fifteen 0s
.ic v(xcol.xc0.q)={vdd} v(xcol.xc0.qb)=0
.ic v(xcol.xc1.q)=0 v(xcol.xc1.qb)={vdd} v(xcol.xc2.q)=0 v(xcol.xc2.qb)={vdd} v(xcol.xc3.q)=0 v(xcol.xc3.qb)={vdd}
.ic v(xcol.xc4.q)=0 v(xcol.xc4.qb)={vdd} v(xcol.xc5.q)=0 v(xcol.xc5.qb)={vdd} v(xcol.xc6.q)=0 v(xcol.xc6.qb)={vdd}
.ic v(xcol.xc7.q)=0 v(xcol.xc7.qb)={vdd} v(xcol.xc8.q)=0 v(xcol.xc8.qb)={vdd} v(xcol.xc9.q)=0 v(xcol.xc9.qb)={vdd}
.ic v(xcol.xc10.q)=0 v(xcol.xc10.qb)={vdd} v(xcol.xc11.q)=0 v(xcol.xc11.qb)={vdd} v(xcol.xc12.q)=0 v(xcol.xc12.qb)={vdd}
.ic v(xcol.xc13.q)=0 v(xcol.xc13.qb)={vdd} v(xcol.xc14.q)=0 v(xcol.xc14.qb)={vdd} v(xcol.xc15.q)=0 v(xcol.xc15.qb)={vdd}

.options method=gear reltol=1e-4
.save v(vdd) v(rwl0) v(xcol.xrd.sdl) v(qb)

* The figure moved by under 2% with the step halved (tstep=5p), outside the sign-off run.
.param tstep=10p
.tran {tstep} 4n

.control
set num_threads=1
run
let vh = v(vdd)[0]/2
meas tran read_time trig v(rwl0) val=vh rise=1 targ v(xcol.xrd.sdl) val=vh rise=1
let row0_read_ns = read_time*1e9
echo "row0_read_ns = $&row0_read_ns"
meas tran qb_end find v(qb) at=3.9n
let x = qb_end lt vh
echo "row0_captured = $&x"
.endc
.end
