* leakage: current into the macro in power-down, from VDD and every input pin, from a transient that starts in the settled power-down state
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include ../cells/rf16x16.sp
.include ../cells/bitslice.sp

* held=1 holds the clock and every input pin high, held=0 holds them low
.param held=0
.param rsrc=500 icbit0=0
.include inc/array_ic.inc

* PD high throughout
vclk clksrc 0 {held*vdd}
vpd pdsrc 0 {vdd}
vren rensrc 0 {held*vdd}
vwen wensrc 0 {held*vdd}
vwa0 wasrc0 0 {held*vdd}
vra0 rasrc0 0 {held*vdd}
vwa1 wasrc1 0 {held*vdd}
vra1 rasrc1 0 {held*vdd}
vwa2 wasrc2 0 {held*vdd}
vra2 rasrc2 0 {held*vdd}
vwa3 wasrc3 0 {held*vdd}
vra3 rasrc3 0 {held*vdd}
vwd0 wdsrc0 0 {held*vdd}
vwd1 wdsrc1 0 {held*vdd}
vwd2 wdsrc2 0 {held*vdd}
vwd3 wdsrc3 0 {held*vdd}
vwd4 wdsrc4 0 {held*vdd}
vwd5 wdsrc5 0 {held*vdd}
vwd6 wdsrc6 0 {held*vdd}
vwd7 wdsrc7 0 {held*vdd}
vwd8 wdsrc8 0 {held*vdd}
vwd9 wdsrc9 0 {held*vdd}
vwd10 wdsrc10 0 {held*vdd}
vwd11 wdsrc11 0 {held*vdd}
vwd12 wdsrc12 0 {held*vdd}
vwd13 wdsrc13 0 {held*vdd}
vwd14 wdsrc14 0 {held*vdd}
vwd15 wdsrc15 0 {held*vdd}

.include inc/macro.inc

.options method=gear reltol=1e-4 klu
.save v(xdut.vddp) v(vdd) i(vdd) i(vclkpin) i(vpd) i(vren) i(vwen)
+ i(vwa0) i(vwa1) i(vwa2) i(vwa3) i(vra0) i(vra1) i(vra2) i(vra3)
+ i(vwd0) i(vwd1) i(vwd2) i(vwd3) i(vwd4) i(vwd5) i(vwd6) i(vwd7)
+ i(vwd8) i(vwd9) i(vwd10) i(vwd11) i(vwd12) i(vwd13) i(vwd14) i(vwd15)
.tran 50p 20n

.control
set num_threads=1
run
* the rail must sit at its operating-point level, else the current is not the settled one
let vddp = v(xdut.vddp)
let drift = abs(vddp[length(vddp)-1] - vddp[0])
if drift > 5e-3
  echo "leakage: the periphery rail moved by $&drift V, so it had not settled"
  quit 1
end

* current into the macro: from VDD, and from each pin driver (a source delivers negative current)
let ipins = i(vclkpin) - i(vpd) - i(vren) - i(vwen)
let ipins = ipins - i(vwa0) - i(vwa1) - i(vwa2) - i(vwa3) - i(vra0) - i(vra1) - i(vra2) - i(vra3)
let ipins = ipins - i(vwd0) - i(vwd1) - i(vwd2) - i(vwd3) - i(vwd4) - i(vwd5) - i(vwd6) - i(vwd7)
let ipins = ipins - i(vwd8) - i(vwd9) - i(vwd10) - i(vwd11) - i(vwd12) - i(vwd13) - i(vwd14) - i(vwd15)
let isupply = -i(vdd)
meas tran ivdd avg isupply from=10n to=20n
meas tran ipin avg ipins from=10n to=20n
let vdd_ua = ivdd*1e6
let pins_ua = ipin*1e6
let powerdown_ua = vdd_ua + pins_ua
let vddp_pd_mv = vddp[0]*1000
echo "powerdown_ua = $&powerdown_ua"
echo "vdd_ua = $&vdd_ua"
echo "pins_ua = $&pins_ua"
echo "vddp_pd_mv = $&vddp_pd_mv"
.endc
.end
