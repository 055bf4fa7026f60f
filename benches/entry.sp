* entry: power-down entry with the clock running and a checkerboard stored, after two reads and with an access held on the pins in power-down
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include ../cells/rf16x16.sp
.include ../cells/bitslice.sp

.param pattern=0
.param period=5n t0=1n tr=100p rsrc=500
.param icbit0={pattern}
.include inc/array_ic.inc
.include inc/array_save.inc

vclk clksrc 0 pulse(0 {vdd} {t0} {tr} {tr} {period/2-tr} {period})

* PD falls after edge 0 and rises 100 ps after edge 6, as from a flip-flop; the reads of rows 5
* and 10 at edges 3 and 4 have their flags sampled by edge 6
.param tpd={t0+6*period+100p}
vpd pdsrc 0 pwl(0 {vdd} {t0+0.2n} {vdd} {t0+0.2n+tr} 0 {tpd} 0 {tpd+tr} {vdd})
.param f2={t0+2.5*period} f4={t0+4.5*period} f7={t0+7.5*period}

* From edge 8 on the pins ask for a read of row 5 and a write of row 3's inverse, which power-down must ignore.
vren rensrc 0 pwl(0 0 {f2} 0 {f2+tr} {vdd} {f4} {vdd} {f4+tr} 0 {f7} 0 {f7+tr} {vdd})
vwen wensrc 0 pwl(0 0 {f7} 0 {f7+tr} {vdd})
vra0 rasrc0 0 pwl(0 0 {f2} 0 {f2+tr} {vdd} {t0+3.5*period} {vdd} {t0+3.5*period+tr} 0 {f7} 0 {f7+tr} {vdd})
vra1 rasrc1 0 pwl(0 0 {t0+3.5*period} 0 {t0+3.5*period+tr} {vdd} {f4} {vdd} {f4+tr} 0)
vra2 rasrc2 0 pwl(0 0 {f2} 0 {f2+tr} {vdd} {t0+3.5*period} {vdd} {t0+3.5*period+tr} 0 {f7} 0 {f7+tr} {vdd})
vra3 rasrc3 0 pwl(0 0 {t0+3.5*period} 0 {t0+3.5*period+tr} {vdd} {f4} {vdd} {f4+tr} 0)
vwa0 wasrc0 0 pwl(0 0 {f7} 0 {f7+tr} {vdd})
vwa1 wasrc1 0 pwl(0 0 {f7} 0 {f7+tr} {vdd})
vwa2 wasrc2 0 0
vwa3 wasrc3 0 0
* row 3 holds bit j = (1 + j + pattern) mod 2, so its inverse has the odd bits high for pattern 0
vwd0 wdsrc0 0 pwl(0 0 {f7} 0 {f7+tr} {vdd*pattern})
vwd1 wdsrc1 0 pwl(0 0 {f7} 0 {f7+tr} {vdd*abs(1-pattern)})
vwd2 wdsrc2 0 pwl(0 0 {f7} 0 {f7+tr} {vdd*pattern})
vwd3 wdsrc3 0 pwl(0 0 {f7} 0 {f7+tr} {vdd*abs(1-pattern)})
vwd4 wdsrc4 0 pwl(0 0 {f7} 0 {f7+tr} {vdd*pattern})
vwd5 wdsrc5 0 pwl(0 0 {f7} 0 {f7+tr} {vdd*abs(1-pattern)})
vwd6 wdsrc6 0 pwl(0 0 {f7} 0 {f7+tr} {vdd*pattern})
vwd7 wdsrc7 0 pwl(0 0 {f7} 0 {f7+tr} {vdd*abs(1-pattern)})
vwd8 wdsrc8 0 pwl(0 0 {f7} 0 {f7+tr} {vdd*pattern})
vwd9 wdsrc9 0 pwl(0 0 {f7} 0 {f7+tr} {vdd*abs(1-pattern)})
vwd10 wdsrc10 0 pwl(0 0 {f7} 0 {f7+tr} {vdd*pattern})
vwd11 wdsrc11 0 pwl(0 0 {f7} 0 {f7+tr} {vdd*abs(1-pattern)})
vwd12 wdsrc12 0 pwl(0 0 {f7} 0 {f7+tr} {vdd*pattern})
vwd13 wdsrc13 0 pwl(0 0 {f7} 0 {f7+tr} {vdd*abs(1-pattern)})
vwd14 wdsrc14 0 pwl(0 0 {f7} 0 {f7+tr} {vdd*pattern})
vwd15 wdsrc15 0 pwl(0 0 {f7} 0 {f7+tr} {vdd*abs(1-pattern)})
vpat pattern 0 {pattern}

.include inc/macro.inc

* whole-macro runs: 50 ps steps, the default tolerance and KLU keep a run inside its time limit
.options method=gear klu
.save v(clk) v(pd) v(err) v(vdd) v(pattern) v(xdut.vddp) v(rdata0) v(rdata1) v(rdata2) v(rdata3) v(rdata4) v(rdata5)
+ v(rdata6) v(rdata7) v(rdata8) v(rdata9) v(rdata10) v(rdata11) v(rdata12) v(rdata13) v(rdata14) v(rdata15)
.save v(xdut.rwl0) v(xdut.rwl1) v(xdut.rwl2) v(xdut.rwl3) v(xdut.rwl4) v(xdut.rwl5) v(xdut.rwl6) v(xdut.rwl7)
+ v(xdut.rwl8) v(xdut.rwl9) v(xdut.rwl10) v(xdut.rwl11) v(xdut.rwl12) v(xdut.rwl13) v(xdut.rwl14) v(xdut.rwl15)
.save v(xdut.wwl0) v(xdut.wwl1) v(xdut.wwl2) v(xdut.wwl3) v(xdut.wwl4) v(xdut.wwl5) v(xdut.wwl6) v(xdut.wwl7)
+ v(xdut.wwl8) v(xdut.wwl9) v(xdut.wwl10) v(xdut.wwl11) v(xdut.wwl12) v(xdut.wwl13) v(xdut.wwl14) v(xdut.wwl15)
* starts from the collapsed periphery, as the checkerboard does
.tran 50p {t0+14*period} uic

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata waves.txt all
.endc
.end
