* mismatch: the weakest-cell read path at 200 MHz, a read of a 1 over seven 0s, then a read of a 0 under seven leaking 1s
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.include ../cells/bitslice.sp

.param period=5n t0=1n tr=100p
vdd vdd 0 {vdd}
vclk clksrc 0 pulse(0 {vdd} {t0} {tr} {tr} {period/2-tr} {period})
* row 0 at the first edge, row 8 at the second, then no read
* Each select changes 300 ps after its edge, inside the wordline enable's low pulse, as the read
* decoder's does. Both start low, so the local bitlines start precharged.
.param sel=300p
vsel0 sel0src 0 pwl(0 0 {t0+sel} 0 {t0+sel+tr} {vdd} {t0+period+sel} {vdd} {t0+period+sel+tr} 0)
vsel1 sel1src 0 0
vsel8 sel8src 0 pwl(0 0 {t0+period+sel} 0 {t0+period+sel+tr} {vdd} {t0+2*period+sel} {vdd} {t0+2*period+sel+tr} 0)
.include inc/read_slice.inc
.include inc/column_ic.inc

.options method=gear
* Gmin stepping stays on. With the periphery behind the header, source stepping alone failed the
* operating point of sample 5 at -40 C (timestep too small at clkb), and gmin stepping found it; the
* 200 samples took 22 CPU-minutes.
.save v(clk) v(clk_s) v(sdl_rst) v(xcol.xrd.sdl) v(xcol.xrd.q) v(flag) v(vdd)
.param tstep=20p
* The slack moved by 7 ps (0.2%) with the step halved to 10p, two samples at each temperature with the
* periphery behind the header, outside the sign-off run. The 20p step saves a third of each run.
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
