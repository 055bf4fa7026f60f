* leakage: supply current of the macro in power-down, from a transient that starts in the settled power-down state
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include ../cells/rf16x16.sp
.include ../cells/bitslice.sp

.param rsrc=500 icbit0=0
.include inc/array_ic.inc

* PD high throughout, clock stopped low, every input low
vclk clksrc 0 0
vpd pdsrc 0 {vdd}
vren rensrc 0 0
vwen wensrc 0 0
vwa0 wasrc0 0 0
vra0 rasrc0 0 0
vwa1 wasrc1 0 0
vra1 rasrc1 0 0
vwa2 wasrc2 0 0
vra2 rasrc2 0 0
vwa3 wasrc3 0 0
vra3 rasrc3 0 0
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

.include inc/macro.inc

.options method=gear reltol=1e-4 klu
.save v(xdut.vddp) i(vdd) v(vdd)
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
meas tran iavg avg i(vdd) from=10n to=20n
let powerdown_ua = -iavg*1e6
let vddp_pd_mv = vddp[0]*1000
echo "powerdown_ua = $&powerdown_ua"
echo "vddp_pd_mv = $&vddp_pd_mv"
.endc
.end
