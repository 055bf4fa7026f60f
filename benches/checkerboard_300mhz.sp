* checkerboard_300mhz: reads of a checkerboard already stored, one row a cycle at 300 MHz
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include ../cells/rf16x16.sp
.include ../cells/bitslice.sp

.param pattern=0
.param period=3.333n t0=1n tr=80p rsrc=500
.param icbit0={pattern}
.include inc/array_ic.inc

vclk clksrc 0 pulse(0 {vdd} {t0} {tr} {tr} {period/2-tr} {period})
vpd pdsrc 0 pwl(0 {vdd} {t0+0.2n} {vdd} {t0+0.2n+tr} 0)
* rows 0 to 15 from the third edge after power-down exit
vren rensrc 0 pwl(0 0 {t0+2.5*period} 0 {t0+2.5*period+tr} {vdd} {t0+18.5*period} {vdd} {t0+18.5*period+tr} 0)
vwen wensrc 0 0
vra0 rasrc0 0 pulse({vdd} 0 {t0+2.5*period} {tr} {tr} {1*period-tr} {2*period})
vra1 rasrc1 0 pulse({vdd} 0 {t0+2.5*period} {tr} {tr} {2*period-tr} {4*period})
vra2 rasrc2 0 pulse({vdd} 0 {t0+2.5*period} {tr} {tr} {4*period-tr} {8*period})
vra3 rasrc3 0 pulse({vdd} 0 {t0+2.5*period} {tr} {tr} {8*period-tr} {16*period})
vwa0 wasrc0 0 0
vwa1 wasrc1 0 0
vwa2 wasrc2 0 0
vwa3 wasrc3 0 0
vwd0 wdsrc0 0 0
vwd1 wdsrc1 0 0
vwd2 wdsrc2 0 0
vwd3 wdsrc3 0 0
vwd4 wdsrc4 0 0
vwd5 wdsrc5 0 0
vwd6 wdsrc6 0 0
vwd7 wdsrc7 0 0
vwd8 wdsrc8 0 0
vwd9 wdsrc9 0 0
vwd10 wdsrc10 0 0
vwd11 wdsrc11 0 0
vwd12 wdsrc12 0 0
vwd13 wdsrc13 0 0
vwd14 wdsrc14 0 0
vwd15 wdsrc15 0 0
vpat pattern 0 {pattern}

.include inc/macro.inc

* whole-macro runs: 50 ps steps, the default tolerance and KLU keep a run inside its time limit
.options method=gear klu
.save v(clk) v(err) v(vdd) v(pattern) v(rdata0) v(rdata1) v(rdata2) v(rdata3) v(rdata4) v(rdata5) v(rdata6) v(rdata7)
+ v(rdata8) v(rdata9) v(rdata10) v(rdata11) v(rdata12) v(rdata13) v(rdata14) v(rdata15)
.tran 50p {t0+20*period+0.2n}

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata waves.txt all
.endc
.end
