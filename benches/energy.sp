* energy: supply energy per read of a stored checkerboard, with WEN low and then with WEN high
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include ../cells/rf16x16.sp
.include ../cells/bitslice.sp

.param period=5n t0=1n tr=100p rsrc=500 icbit0=0
.include inc/array_ic.inc

* reads of rows 0 to 7 from the third edge after power-down exit; from the seventh edge on each
* read comes with a write of row 8 + k with the word it already holds
vclk clksrc 0 pulse(0 {vdd} {t0} {tr} {tr} {period/2-tr} {period})
vpd pdsrc 0 pwl(0 {vdd} {t0+0.2n} {vdd} {t0+0.2n+tr} 0)
vren rensrc 0 pwl(0 0 {t0+2.5*period} 0 {t0+2.5*period+tr} {vdd} {t0+10.5*period} {vdd} {t0+10.5*period+tr} 0)
vwen wensrc 0 pwl(0 0 {t0+6.5*period} 0 {t0+6.5*period+tr} {vdd} {t0+10.5*period} {vdd} {t0+10.5*period+tr} 0)
vra0 rasrc0 0 pulse({vdd} 0 {t0+2.5*period} {tr} {tr} {period-tr} {2*period})
vra1 rasrc1 0 pulse({vdd} 0 {t0+2.5*period} {tr} {tr} {2*period-tr} {4*period})
vra2 rasrc2 0 pulse({vdd} 0 {t0+2.5*period} {tr} {tr} {4*period-tr} {8*period})
vra3 rasrc3 0 0
vwa0 wasrc0 0 pulse({vdd} 0 {t0+2.5*period} {tr} {tr} {period-tr} {2*period})
vwa1 wasrc1 0 pulse({vdd} 0 {t0+2.5*period} {tr} {tr} {2*period-tr} {4*period})
vwa2 wasrc2 0 pulse({vdd} 0 {t0+2.5*period} {tr} {tr} {4*period-tr} {8*period})
vwa3 wasrc3 0 {vdd}
* row 8 + k holds bit j = (k + j) mod 2
vwd0 wdsrc0 0 pulse(0 {vdd} {t0+2.5*period+period} {tr} {tr} {period-tr} {2*period})
vwd1 wdsrc1 0 pulse(0 {vdd} {t0+2.5*period+0} {tr} {tr} {period-tr} {2*period})
vwd2 wdsrc2 0 pulse(0 {vdd} {t0+2.5*period+period} {tr} {tr} {period-tr} {2*period})
vwd3 wdsrc3 0 pulse(0 {vdd} {t0+2.5*period+0} {tr} {tr} {period-tr} {2*period})
vwd4 wdsrc4 0 pulse(0 {vdd} {t0+2.5*period+period} {tr} {tr} {period-tr} {2*period})
vwd5 wdsrc5 0 pulse(0 {vdd} {t0+2.5*period+0} {tr} {tr} {period-tr} {2*period})
vwd6 wdsrc6 0 pulse(0 {vdd} {t0+2.5*period+period} {tr} {tr} {period-tr} {2*period})
vwd7 wdsrc7 0 pulse(0 {vdd} {t0+2.5*period+0} {tr} {tr} {period-tr} {2*period})
vwd8 wdsrc8 0 pulse(0 {vdd} {t0+2.5*period+period} {tr} {tr} {period-tr} {2*period})
vwd9 wdsrc9 0 pulse(0 {vdd} {t0+2.5*period+0} {tr} {tr} {period-tr} {2*period})
vwd10 wdsrc10 0 pulse(0 {vdd} {t0+2.5*period+period} {tr} {tr} {period-tr} {2*period})
vwd11 wdsrc11 0 pulse(0 {vdd} {t0+2.5*period+0} {tr} {tr} {period-tr} {2*period})
vwd12 wdsrc12 0 pulse(0 {vdd} {t0+2.5*period+period} {tr} {tr} {period-tr} {2*period})
vwd13 wdsrc13 0 pulse(0 {vdd} {t0+2.5*period+0} {tr} {tr} {period-tr} {2*period})
vwd14 wdsrc14 0 pulse(0 {vdd} {t0+2.5*period+period} {tr} {tr} {period-tr} {2*period})
vwd15 wdsrc15 0 pulse(0 {vdd} {t0+2.5*period+0} {tr} {tr} {period-tr} {2*period})

.include inc/macro.inc

* whole-macro runs: 50 ps steps, the default tolerance and KLU keep a run inside its time limit
.options method=gear klu
.save i(vdd) v(vdd)
.tran 50p {t0+11*period}

.control
set num_threads=1
run
let vs = v(vdd)[0]
meas tran qread integ i(vdd) from={1n+3*5n} to={1n+7*5n}
meas tran qwrite integ i(vdd) from={1n+7*5n} to={1n+11*5n}
let read_pj = -qread*vs/4*1e12
let read_write_pj = -qwrite*vs/4*1e12
echo "read_pj = $&read_pj"
echo "read_write_pj = $&read_write_pj"
.endc
.end
