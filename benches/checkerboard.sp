* checkerboard: write a checkerboard into the macro starting from its inverse, reading in every write cycle the row written one cycle earlier
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include ../cells/rf16x16.sp
.include ../cells/bitslice.sp

.param pattern=0
.param period=5n t0=1n tr=100p rsrc=500
.param icbit0={1-pattern}
.include inc/array_ic.inc

vclk clksrc 0 pulse(0 {vdd} {t0} {tr} {tr} {period/2-tr} {period})

* power-down exit at the first edge; accesses from the third edge after it
vpd pdsrc 0 pwl(0 {vdd} {t0+0.2n} {vdd} {t0+0.2n+tr} 0)
vwen wensrc 0 pwl(0 0 {t0+2.5*period} 0 {t0+2.5*period+tr} {vdd} {t0+18.5*period} {vdd} {t0+18.5*period+tr} 0)
vren rensrc 0 pwl(0 0 {t0+2.5*period} 0 {t0+2.5*period+tr} {vdd} {t0+19.5*period} {vdd} {t0+19.5*period+tr} 0)
vwa0 wasrc0 0 pulse({vdd} 0 {t0+2.5*period} {tr} {tr} {1*period-tr} {2*period})
vwa1 wasrc1 0 pulse({vdd} 0 {t0+2.5*period} {tr} {tr} {2*period-tr} {4*period})
vwa2 wasrc2 0 pulse({vdd} 0 {t0+2.5*period} {tr} {tr} {4*period-tr} {8*period})
vwa3 wasrc3 0 pulse({vdd} 0 {t0+2.5*period} {tr} {tr} {8*period-tr} {16*period})
vra0 rasrc0 0 pulse({vdd} 0 {t0+3.5*period} {tr} {tr} {1*period-tr} {2*period})
vra1 rasrc1 0 pulse({vdd} 0 {t0+3.5*period} {tr} {tr} {2*period-tr} {4*period})
vra2 rasrc2 0 pulse({vdd} 0 {t0+3.5*period} {tr} {tr} {4*period-tr} {8*period})
vra3 rasrc3 0 pulse({vdd} 0 {t0+3.5*period} {tr} {tr} {8*period-tr} {16*period})
* write data: bit j of row r is (r + j + pattern) mod 2
vwd0 wdsrc0 0 pulse(0 {vdd} {t0+2.5*period+period*(1-pattern)} {tr} {tr} {period-tr} {2*period})
vwd1 wdsrc1 0 pulse(0 {vdd} {t0+2.5*period+period*pattern} {tr} {tr} {period-tr} {2*period})
vwd2 wdsrc2 0 pulse(0 {vdd} {t0+2.5*period+period*(1-pattern)} {tr} {tr} {period-tr} {2*period})
vwd3 wdsrc3 0 pulse(0 {vdd} {t0+2.5*period+period*pattern} {tr} {tr} {period-tr} {2*period})
vwd4 wdsrc4 0 pulse(0 {vdd} {t0+2.5*period+period*(1-pattern)} {tr} {tr} {period-tr} {2*period})
vwd5 wdsrc5 0 pulse(0 {vdd} {t0+2.5*period+period*pattern} {tr} {tr} {period-tr} {2*period})
vwd6 wdsrc6 0 pulse(0 {vdd} {t0+2.5*period+period*(1-pattern)} {tr} {tr} {period-tr} {2*period})
vwd7 wdsrc7 0 pulse(0 {vdd} {t0+2.5*period+period*pattern} {tr} {tr} {period-tr} {2*period})
vwd8 wdsrc8 0 pulse(0 {vdd} {t0+2.5*period+period*(1-pattern)} {tr} {tr} {period-tr} {2*period})
vwd9 wdsrc9 0 pulse(0 {vdd} {t0+2.5*period+period*pattern} {tr} {tr} {period-tr} {2*period})
vwd10 wdsrc10 0 pulse(0 {vdd} {t0+2.5*period+period*(1-pattern)} {tr} {tr} {period-tr} {2*period})
vwd11 wdsrc11 0 pulse(0 {vdd} {t0+2.5*period+period*pattern} {tr} {tr} {period-tr} {2*period})
vwd12 wdsrc12 0 pulse(0 {vdd} {t0+2.5*period+period*(1-pattern)} {tr} {tr} {period-tr} {2*period})
vwd13 wdsrc13 0 pulse(0 {vdd} {t0+2.5*period+period*pattern} {tr} {tr} {period-tr} {2*period})
vwd14 wdsrc14 0 pulse(0 {vdd} {t0+2.5*period+period*(1-pattern)} {tr} {tr} {period-tr} {2*period})
vwd15 wdsrc15 0 pulse(0 {vdd} {t0+2.5*period+period*pattern} {tr} {tr} {period-tr} {2*period})
vpat pattern 0 {pattern}

.include inc/macro.inc

* whole-macro runs: 50 ps steps, the default tolerance and KLU keep a run inside its time limit
.options method=gear klu
.save v(clk) v(err) v(vdd) v(pattern) v(rdata0) v(rdata1) v(rdata2) v(rdata3) v(rdata4) v(rdata5) v(rdata6) v(rdata7)
+ v(rdata8) v(rdata9) v(rdata10) v(rdata11) v(rdata12) v(rdata13) v(rdata14) v(rdata15)
* The run starts from the stored array with every other node at 0, a fully collapsed periphery,
* instead of an operating point: at sf the operating point of the collapsed periphery had not
* converged after 37 minutes of gmin and source stepping.
.tran 50p {t0+21*period+0.2n} uic

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata waves.txt all
.endc
.end
