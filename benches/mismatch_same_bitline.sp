* mismatch_same_bitline: a read of a 1 on row 1, then a read of the 0 on row 0 under the seven leaking 1s of rows 1 to 7, both on lbl0
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.include ../cells/bitslice.sp

.param period=5n t0=1n tr=100p
vdd vdd 0 {vdd}
vclk clksrc 0 pulse(0 {vdd} {t0} {tr} {tr} {period/2-tr} {period})
* row 1 at the first edge, row 0 at the second, then no read
* The next precharge must bring lbl0 back from the 1 before the latch reset ends, the slowest reset the
* column sees, since lbl0 runs over all sixteen cells.
.param sel=300p
vsel1 sel1src 0 pwl(0 0 {t0+sel} 0 {t0+sel+tr} {vdd} {t0+period+sel} {vdd} {t0+period+sel+tr} 0)
vsel0 sel0src 0 pwl(0 0 {t0+period+sel} 0 {t0+period+sel+tr} {vdd} {t0+2*period+sel} {vdd} {t0+2*period+sel+tr} 0)
vsel8 sel8src 0 0
.include inc/read_slice.inc

* row 0 holds 0 and every other cell 1
.ic v(xcol.xc0.q)=0 v(xcol.xc0.qb)={vdd}
.ic v(xcol.xc1.q)={vdd} v(xcol.xc1.qb)=0
.ic v(xcol.xc2.q)={vdd} v(xcol.xc2.qb)=0
.ic v(xcol.xc3.q)={vdd} v(xcol.xc3.qb)=0
.ic v(xcol.xc4.q)={vdd} v(xcol.xc4.qb)=0
.ic v(xcol.xc5.q)={vdd} v(xcol.xc5.qb)=0
.ic v(xcol.xc6.q)={vdd} v(xcol.xc6.qb)=0
.ic v(xcol.xc7.q)={vdd} v(xcol.xc7.qb)=0
.ic v(xcol.xc8.q)={vdd} v(xcol.xc8.qb)=0
.ic v(xcol.xc9.q)={vdd} v(xcol.xc9.qb)=0
.ic v(xcol.xc10.q)={vdd} v(xcol.xc10.qb)=0
.ic v(xcol.xc11.q)={vdd} v(xcol.xc11.qb)=0
.ic v(xcol.xc12.q)={vdd} v(xcol.xc12.qb)=0
.ic v(xcol.xc13.q)={vdd} v(xcol.xc13.qb)=0
.ic v(xcol.xc14.q)={vdd} v(xcol.xc14.qb)=0
.ic v(xcol.xc15.q)={vdd} v(xcol.xc15.qb)=0
.ic v(xcol.lbl0)={vdd} v(xcol.lbl1)={vdd}

.options method=gear
.save v(clk) v(clk_s) v(sdl_rst) v(xcol.xrd.sdl) v(xcol.xrd.q) v(flag) v(vdd)
* the step of bench mismatch, whose figures moved by under 0.2% at half of it
.param tstep=20p
.tran {tstep} {t0+3*period+0.3n}

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
let sdl = v(xcol.xrd.sdl)
let q = v(xcol.xrd.q)
wrdata waves.txt v(clk) v(clk_s) v(sdl_rst) sdl q v(flag) v(vdd)
.endc
.end
