* window: stepped clock period on one full bitslice read path, so that reads of a stored 1 land before, around and after the capture edge
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include ../cells/bitslice.sp

* periods of the 16 cycles: two settling cycles, ten stepped, four to carry the last flags
.param t0=1n tr=60p
.param p0=5n
.param p1=5n
.param p2=5n
.param p3=5n
.param p4=5n
.param p5=5n
.param p6=5n
.param p7=5n
.param p8=5n
.param p9=5n
.param p10=5n
.param p11=5n
.param p12=5n
.param p13=5n
.param p14=5n
.param p15=5n
.param r0={t0}
.param r1={r0+p0}
.param r2={r1+p1}
.param r3={r2+p2}
.param r4={r3+p3}
.param r5={r4+p4}
.param r6={r5+p5}
.param r7={r6+p6}
.param r8={r7+p7}
.param r9={r8+p8}
.param r10={r9+p9}
.param r11={r10+p10}
.param r12={r11+p11}
.param r13={r12+p12}
.param r14={r13+p13}
.param r15={r14+p14}
.param r16={r15+p15}

vdd vdd 0 {vdd}
vclk clksrc 0 pwl(0 0
+ {r0} 0 {r0+tr} {vdd} {r0+p0/2} {vdd} {r0+p0/2+tr} 0
+ {r1} 0 {r1+tr} {vdd} {r1+p1/2} {vdd} {r1+p1/2+tr} 0
+ {r2} 0 {r2+tr} {vdd} {r2+p2/2} {vdd} {r2+p2/2+tr} 0
+ {r3} 0 {r3+tr} {vdd} {r3+p3/2} {vdd} {r3+p3/2+tr} 0
+ {r4} 0 {r4+tr} {vdd} {r4+p4/2} {vdd} {r4+p4/2+tr} 0
+ {r5} 0 {r5+tr} {vdd} {r5+p5/2} {vdd} {r5+p5/2+tr} 0
+ {r6} 0 {r6+tr} {vdd} {r6+p6/2} {vdd} {r6+p6/2+tr} 0
+ {r7} 0 {r7+tr} {vdd} {r7+p7/2} {vdd} {r7+p7/2+tr} 0
+ {r8} 0 {r8+tr} {vdd} {r8+p8/2} {vdd} {r8+p8/2+tr} 0
+ {r9} 0 {r9+tr} {vdd} {r9+p9/2} {vdd} {r9+p9/2+tr} 0
+ {r10} 0 {r10+tr} {vdd} {r10+p10/2} {vdd} {r10+p10/2+tr} 0
+ {r11} 0 {r11+tr} {vdd} {r11+p11/2} {vdd} {r11+p11/2+tr} 0
+ {r12} 0 {r12+tr} {vdd} {r12+p12/2} {vdd} {r12+p12/2+tr} 0
+ {r13} 0 {r13+tr} {vdd} {r13+p13/2} {vdd} {r13+p13/2+tr} 0
+ {r14} 0 {r14+tr} {vdd} {r14+p14/2} {vdd} {r14+p14/2+tr} 0
+ {r15} 0 {r15+tr} {vdd} {r15+p15/2} {vdd} {r15+p15/2+tr} 0)
* row 0 read in every cycle
vsel0 sel0src 0 {vdd}
vsel8 sel8src 0 0
.include inc/read_slice.inc
.include inc/column_ic.inc

.options method=gear reltol=1e-4
.save v(clk) v(clk_s) v(xcol.xrd.sdl) v(xcol.xrd.q) v(flag) v(vdd)

.control
set num_threads=1
* three cycles at 5 ns are enough to time the read
tran 10p 16n
* settle time from the slice clock's rise, and that clock's duty distortion, at 5 ns
let vh = v(vdd)[0]/2
meas tran settle trig v(clk_s) val=vh td=5n rise=1 targ v(xcol.xrd.sdl) val=vh td=5n rise=1
meas tran high trig v(clk_s) val=vh td=5n rise=1 targ v(clk_s) val=vh td=5n fall=1
let base = settle - (high - 2.5e-9)

* early by 400, 300, 200 and 150 ps, inside the 100 ps band, then later and later in the window
let stop = 31e-9
let per = 2*(base + 0.40e-9)
alterparam p2 = $&per
let stop = stop + per
let per = 2*(base + 0.30e-9)
alterparam p3 = $&per
let stop = stop + per
let per = 2*(base + 0.20e-9)
alterparam p4 = $&per
let stop = stop + per
let per = 2*(base + 0.15e-9)
alterparam p5 = $&per
let stop = stop + per
let per = 2*(base + 0.05e-9)
alterparam p6 = $&per
let stop = stop + per
let per = 2*(base - 0.05e-9)
alterparam p7 = $&per
let stop = stop + per
let per = 1.8*base
alterparam p8 = $&per
let stop = stop + per
let per = 1.6*base
alterparam p9 = $&per
let stop = stop + per
let per = 1.4*base
alterparam p10 = $&per
let stop = stop + per
let per = 1.2*base
alterparam p11 = $&per
let stop = stop + per
reset
tran 10p $&stop

set wr_singlescale
set wr_vecnames
let sdl = v(xcol.xrd.sdl)
let q = v(xcol.xrd.q)
wrdata waves.txt v(clk) v(clk_s) sdl q v(flag) v(vdd)
.endc
.end
