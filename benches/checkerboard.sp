* checkerboard: write a checkerboard over its inverse and then the inverse over it, reading in every write cycle the row written one cycle earlier
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include ../cells/rf16x16.sp
.include ../cells/bitslice.sp

.param pattern=0
.param period=5n t0=1n tr=100p rsrc=500
.param icbit0={1-pattern}
.include inc/array_ic.inc

vclk clksrc 0 pulse(0 {vdd} {t0} {tr} {tr} {period/2-tr} {period})

* power-down exit at the first edge; writes and reads from the third edge after it
vpd pdsrc 0 pwl(0 {vdd} {t0+0.2n} {vdd} {t0+0.2n+tr} 0)
.include inc/checkerboard_sources.inc
vpat pattern 0 {pattern}

.include inc/macro.inc

* whole-macro runs: 50 ps steps, the default tolerance and KLU keep a run inside its time limit
.options method=gear klu
.save v(clk) v(err) v(vdd) v(pattern) v(rdata0) v(rdata1) v(rdata2) v(rdata3) v(rdata4) v(rdata5) v(rdata6) v(rdata7)
+ v(rdata8) v(rdata9) v(rdata10) v(rdata11) v(rdata12) v(rdata13) v(rdata14) v(rdata15)
* The run starts from the stored array with every other node at 0, a fully collapsed periphery,
* instead of an operating point: at sf the operating point of the collapsed periphery had not
* converged after 37 minutes of gmin and source stepping.
.tran 50p {t0+37*period+0.2n} uic

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata waves.txt all
.endc
.end
