* replay: a late read flagged on the whole macro, then repeated under the stretched replay clock
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include ../cells/rf16x16.sp
.include ../cells/bitslice.sp

.param pattern=0
.param period=5n t0=1n tr=100p rsrc=500
.param icbit0={pattern}
.include inc/array_ic.inc

* The high phase of the short cycle must outlast the precharge pulse and the wordline enable delay
* (about 0.95 ns at ss), because a clock that falls earlier ends both at once. At ss 1.3 ns puts the
* read 0.34 ns after its capture edge and 3.4 ns before the window closes. The pin timing script
* runs this bench at ff with 0.6 ns.
.param short=1.3n

* rising edges: r0 and r1 for the wake, reads from r2, the late read at r3, the replay at r5
.param r0={t0} r1={t0+period} r2={t0+2*period} r3={t0+3*period} r4={t0+4*period}
.param r5={t0+5*period} r6={r5+2*period} r7={r6+period}
* the replay cycle is CLK OR CLK/2 of the 5 ns core clock: high 7.5 ns, low 2.5 ns
.param replay_high={1.5*period}

vclk clksrc 0 pwl(0 0
+ {r0} 0 {r0+tr} {vdd} {r0+period/2} {vdd} {r0+period/2+tr} 0
+ {r1} 0 {r1+tr} {vdd} {r1+period/2} {vdd} {r1+period/2+tr} 0
+ {r2} 0 {r2+tr} {vdd} {r2+period/2} {vdd} {r2+period/2+tr} 0
+ {r3} 0 {r3+tr} {vdd} {r3+short} {vdd} {r3+short+tr} 0
+ {r4} 0 {r4+tr} {vdd} {r4+period/2} {vdd} {r4+period/2+tr} 0
+ {r5} 0 {r5+tr} {vdd} {r5+replay_high} {vdd} {r5+replay_high+tr} 0
+ {r6} 0 {r6+tr} {vdd} {r6+period/2} {vdd} {r6+period/2+tr} 0
+ {r7} 0 {r7+tr} {vdd})

* power-down exit 0.4 ns before the first edge, which the wake counts
vpd pdsrc 0 pwl(0 {vdd} {t0-0.4n} {vdd} {t0-0.4n+tr} 0)

* Inputs move at the falling edge of the core clock, half a period before the edge that takes them.
* Reads: row 5 at r2, row 10 at r3 (late), row 3 at r4, row 10 again at r5 (the replay), row 7 at r6.
.param c2={r2-period/2} c3={r3-period/2} c4={r4-period/2} c5={r5-period/2} c6={r6-period/2}
.param c7={r7-period/2}
vren rensrc 0 pwl(0 0 {c2} 0 {c2+tr} {vdd} {c7} {vdd} {c7+tr} 0)
vra0 rasrc0 0 pwl(0 0 {c2} 0 {c2+tr} {vdd} {c3} {vdd} {c3+tr} 0 {c4} 0 {c4+tr} {vdd}
+ {c5} {vdd} {c5+tr} 0 {c6} 0 {c6+tr} {vdd})
vra1 rasrc1 0 pwl(0 0 {c3} 0 {c3+tr} {vdd})
vra2 rasrc2 0 pwl(0 0 {c2} 0 {c2+tr} {vdd} {c3} {vdd} {c3+tr} 0 {c6} 0 {c6+tr} {vdd})
vra3 rasrc3 0 pwl(0 0 {c3} 0 {c3+tr} {vdd} {c4} {vdd} {c4+tr} 0 {c5} 0 {c5+tr} {vdd}
+ {c6} {vdd} {c6+tr} 0)

* no write
vwen wensrc 0 0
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

* With trtol=1 the access time and output delays at ss moved under 0.5% with the step halved to 25 ps.
.param tstep=50p
.options method=gear klu trtol=1
.save v(clk) v(pd) v(err) v(vdd) v(pattern) i(vclkpin) v(xdut.clk_s)
+ v(rdata0) v(rdata1) v(rdata2) v(rdata3) v(rdata4) v(rdata5) v(rdata6) v(rdata7)
+ v(rdata8) v(rdata9) v(rdata10) v(rdata11) v(rdata12) v(rdata13) v(rdata14) v(rdata15)
+ v(xdut.xb0.xrd_sdl) v(xdut.xb1.xrd_sdl) v(xdut.xb2.xrd_sdl) v(xdut.xb3.xrd_sdl)
+ v(xdut.xb4.xrd_sdl) v(xdut.xb5.xrd_sdl) v(xdut.xb6.xrd_sdl) v(xdut.xb7.xrd_sdl)
+ v(xdut.xb8.xrd_sdl) v(xdut.xb9.xrd_sdl) v(xdut.xb10.xrd_sdl) v(xdut.xb11.xrd_sdl)
+ v(xdut.xb12.xrd_sdl) v(xdut.xb13.xrd_sdl) v(xdut.xb14.xrd_sdl) v(xdut.xb15.xrd_sdl)
* starts from the stored array with every other node at 0, as the checkerboard does
.tran {tstep} {r7+0.4n} uic

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata waves.txt all
.endc
.end
