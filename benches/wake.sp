* wake: power-down exit to the first correct read, from the settled power-down state with a checkerboard stored
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include ../cells/rf16x16.sp
.include ../cells/bitslice.sp

* held=1 keeps REN, WEN, a write of row 3's inverse (odd bits high, for pattern 0) and a read of row 7 on the inputs until the
* first allowed access, so a register that is not cleared writes the array or raises ERR
.param held=0 pattern=0
.param period=5n t0=1n tr=100p rsrc=500
.param icbit0={pattern}
.include inc/array_ic.inc
.include inc/array_save.inc

* the operating point is the settled power-down state: PD high, the periphery rail collapsed
vclk clksrc 0 pulse(0 {vdd} {t0} {tr} {tr} {period/2-tr} {period})
vpd pdsrc 0 pwl(0 {vdd} {t0+0.2n} {vdd} {t0+0.2n+tr} 0)
.param f2={t0+2.5*period} f3={t0+3.5*period} f4={t0+4.5*period}

* reads of row 5 at the third edge after PD falls and of row 10 at the fourth
vren rensrc 0 pwl(0 {held*vdd} {f2} {held*vdd} {f2+tr} {vdd} {f4} {vdd} {f4+tr} 0)
vwen wensrc 0 pwl(0 {held*vdd} {f2} {held*vdd} {f2+tr} 0)
vra0 rasrc0 0 pwl(0 {held*vdd} {f2} {held*vdd} {f2+tr} {vdd} {f3} {vdd} {f3+tr} 0)
vra1 rasrc1 0 pwl(0 {held*vdd} {f2} {held*vdd} {f2+tr} 0 {f3} 0 {f3+tr} {vdd} {f4} {vdd} {f4+tr} 0)
vra2 rasrc2 0 pwl(0 {held*vdd} {f2} {held*vdd} {f2+tr} {vdd} {f3} {vdd} {f3+tr} 0)
vra3 rasrc3 0 pwl(0 0 {f3} 0 {f3+tr} {vdd} {f4} {vdd} {f4+tr} 0)
vwa0 wasrc0 0 pwl(0 {held*vdd} {f2} {held*vdd} {f2+tr} 0)
vwa1 wasrc1 0 pwl(0 {held*vdd} {f2} {held*vdd} {f2+tr} 0)
vwa2 wasrc2 0 0
vwa3 wasrc3 0 0
vwd0 wdsrc0 0 0
vwd1 wdsrc1 0 pwl(0 {held*vdd} {f2} {held*vdd} {f2+tr} 0)
vwd2 wdsrc2 0 0
vwd3 wdsrc3 0 pwl(0 {held*vdd} {f2} {held*vdd} {f2+tr} 0)
vwd4 wdsrc4 0 0
vwd5 wdsrc5 0 pwl(0 {held*vdd} {f2} {held*vdd} {f2+tr} 0)
vwd6 wdsrc6 0 0
vwd7 wdsrc7 0 pwl(0 {held*vdd} {f2} {held*vdd} {f2+tr} 0)
vwd8 wdsrc8 0 0
vwd9 wdsrc9 0 pwl(0 {held*vdd} {f2} {held*vdd} {f2+tr} 0)
vwd10 wdsrc10 0 0
vwd11 wdsrc11 0 pwl(0 {held*vdd} {f2} {held*vdd} {f2+tr} 0)
vwd12 wdsrc12 0 0
vwd13 wdsrc13 0 pwl(0 {held*vdd} {f2} {held*vdd} {f2+tr} 0)
vwd14 wdsrc14 0 0
vwd15 wdsrc15 0 pwl(0 {held*vdd} {f2} {held*vdd} {f2+tr} 0)
vpat pattern 0 {pattern}

.include inc/macro.inc

* whole-macro runs: 50 ps steps, the default tolerance and KLU keep a run inside its time limit
.options method=gear klu
.save v(clk) v(pd) v(err) v(vdd) v(pattern) v(xdut.vddp) v(rdata0) v(rdata1) v(rdata2) v(rdata3) v(rdata4) v(rdata5)
+ v(rdata6) v(rdata7) v(rdata8) v(rdata9) v(rdata10) v(rdata11) v(rdata12) v(rdata13) v(rdata14) v(rdata15)
.tran 50p {t0+6*period+0.2n}

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata waves.txt all
let vddp = v(xdut.vddp)
let vddp_pd_mv = vddp[0]*1000
echo "vddp_pd_mv = $&vddp_pd_mv"
.endc
.end
