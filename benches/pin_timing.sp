* pin_timing: setup and hold of the input pins to CLK rising, on the blocks that take the pins
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include ../cells/inv.sp
.include ../cells/nand2.sp
.include ../cells/nand3.sp
.include ../cells/nor2.sp
.include ../cells/dffr.sp
.include ../cells/decode4x16.sp
.include ../cells/clock_gen.sp
.include ../cells/read_decoder.sp
.include ../cells/write_decoder.sp
.include ../cells/data_register.sp
.include ../cells/power_switch.sp
.include ../cells/write_driver.sp

* Each offset moves one pin type's data edge against its own test edge (ra and wa the addresses, wd
* the write data, renf and renr REN falling and rising, wenf and wenr WEN). A setup offset puts the
* edge that long before the clock edge, a hold offset that long after it. t_pd is the PD fall
* against e0: after it in the full run (hold), before it in the wake run (setup). The names are
* short because signoff names a run's folder after its settings, and all 15 must fit a file name.
.param s_ra=1n h_ra=0.5n s_wa=1n h_wa=0.5n s_wd=1n h_wd=0.5n
.param s_renf=1n s_renr=1n h_renf=0.5n h_renr=0.5n
.param s_wenf=1n s_wenr=1n h_wenf=0.5n h_wenr=0.5n
.param t_pd=0.5n

* wake=1 stops after the second edge, which is all a PD setup run needs
.param wake=0
.param period=5n t0=2n tr=100p rsrc=500 tstep=20p
.param tstop={wake > 0.5 ? t0+2*period+0.2n : t0+13*period+0.2n}

* rising edges: the wake counts e1 and e2, e2 registers the starting values, the tests follow
.param e0={t0} e1={t0+period} e2={t0+2*period} e3={t0+3*period} e4={t0+4*period} e5={t0+5*period}
.param e6={t0+6*period} e7={t0+7*period} e8={t0+8*period} e9={t0+9*period} e10={t0+10*period}
.param e12={t0+12*period}
.param half={period/2} ramp={tr/2}

* Every test edge follows an edge that registers its starting value with the pins at rest, so a
* test that failed leaves the next one of the same pin where it expects to start.
*   e3   RADDR 5 to 10, WADDR 5 to 10, WDATA 5555 to AAAA (setup)
*   e5   the same held, then back to 5, 5 and 5555 (hold)
*   e6   REN and WEN falling (setup): no wordline
*   e8   REN and WEN rising (setup): read row 5, write AAAA to row 3
*   e10  REN and WEN held high, then falling (hold): read row 5, write AAAA to row 6
*   e12  REN and WEN held low, then rising (hold): no wordline
.param ta={e3-s_ra} tb={e5+h_ra} tc={e3-s_wa} td={e5+h_wa} te={e3-s_wd} tf={e5+h_wd}
.param f7={e7+half} f8={e8+half} f9={e9+half}

vclk clksrc 0 pulse(0 {vdd} {t0-ramp} {tr} {tr} {half-tr} {period})
vpd pdsrc 0 pwl(0 {vdd} {e0+t_pd-ramp} {vdd} {e0+t_pd+ramp} 0)

vren rensrc 0 pwl(0 0 {e2+half-ramp} 0 {e2+half+ramp} {vdd}
+ {e6-s_renf-ramp} {vdd} {e6-s_renf+ramp} 0 {e8-s_renr-ramp} 0 {e8-s_renr+ramp} {vdd}
+ {e10+h_renf-ramp} {vdd} {e10+h_renf+ramp} 0 {e12+h_renr-ramp} 0 {e12+h_renr+ramp} {vdd})
vwen wensrc 0 pwl(0 0 {e1+half-ramp} 0 {e1+half+ramp} {vdd}
+ {e6-s_wenf-ramp} {vdd} {e6-s_wenf+ramp} 0 {e8-s_wenr-ramp} 0 {e8-s_wenr+ramp} {vdd}
+ {e10+h_wenf-ramp} {vdd} {e10+h_wenf+ramp} 0 {e12+h_wenr-ramp} 0 {e12+h_wenr+ramp} {vdd})

* read address 5, 10, 5
vra0 rasrc0 0 pwl(0 {vdd} {ta-ramp} {vdd} {ta+ramp} 0 {tb-ramp} 0 {tb+ramp} {vdd})
vra1 rasrc1 0 pwl(0 0 {ta-ramp} 0 {ta+ramp} {vdd} {tb-ramp} {vdd} {tb+ramp} 0)
vra2 rasrc2 0 pwl(0 {vdd} {ta-ramp} {vdd} {ta+ramp} 0 {tb-ramp} 0 {tb+ramp} {vdd})
vra3 rasrc3 0 pwl(0 0 {ta-ramp} 0 {ta+ramp} {vdd} {tb-ramp} {vdd} {tb+ramp} 0)

* write address 5, 10, 5, then 3 for e8, 12 for e9 and 6 for e10
vwa0 wasrc0 0 pwl(0 {vdd} {tc-ramp} {vdd} {tc+ramp} 0 {td-ramp} 0 {td+ramp} {vdd}
+ {f8-ramp} {vdd} {f8+ramp} 0)
vwa1 wasrc1 0 pwl(0 0 {tc-ramp} 0 {tc+ramp} {vdd} {td-ramp} {vdd} {td+ramp} 0
+ {f7-ramp} 0 {f7+ramp} {vdd} {f8-ramp} {vdd} {f8+ramp} 0 {f9-ramp} 0 {f9+ramp} {vdd})
vwa2 wasrc2 0 pwl(0 {vdd} {tc-ramp} {vdd} {tc+ramp} 0 {td-ramp} 0 {td+ramp} {vdd}
+ {f7-ramp} {vdd} {f7+ramp} 0 {f8-ramp} 0 {f8+ramp} {vdd})
vwa3 wasrc3 0 pwl(0 0 {tc-ramp} 0 {tc+ramp} {vdd} {td-ramp} {vdd} {td+ramp} 0
+ {f8-ramp} 0 {f8+ramp} {vdd} {f9-ramp} {vdd} {f9+ramp} 0)

* write data 5555, AAAA, 5555, then AAAA for e8, 5555 for e9 and AAAA for e10; even bits from one
* source, odd bits from the other
vwdeven wdsrce 0 pwl(0 {vdd} {te-ramp} {vdd} {te+ramp} 0 {tf-ramp} 0 {tf+ramp} {vdd}
+ {f7-ramp} {vdd} {f7+ramp} 0 {f8-ramp} 0 {f8+ramp} {vdd} {f9-ramp} {vdd} {f9+ramp} 0)
vwdodd wdsrco 0 pwl(0 0 {te-ramp} 0 {te+ramp} {vdd} {tf-ramp} {vdd} {tf+ramp} 0
+ {f7-ramp} 0 {f7+ramp} {vdd} {f8-ramp} {vdd} {f8+ramp} 0 {f9-ramp} 0 {f9+ramp} {vdd})

* supply and clock driver as in the macro benches
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
xck1 clksrc clkb vdrv 0 inv wn=1u wp=2u
xck2 clkb clkdrv vdrv 0 inv wn=2u wp=4u
vclkpin clkdrv clk 0

* source impedance of every other input
rpd pdsrc pd {rsrc}
rwen wensrc wen {rsrc}
rren rensrc ren {rsrc}
rwa0 wasrc0 waddr0 {rsrc}
rra0 rasrc0 raddr0 {rsrc}
rwa1 wasrc1 waddr1 {rsrc}
rra1 rasrc1 raddr1 {rsrc}
rwa2 wasrc2 waddr2 {rsrc}
rra2 rasrc2 raddr2 {rsrc}
rwa3 wasrc3 waddr3 {rsrc}
rra3 rasrc3 raddr3 {rsrc}
rwd0 wdsrce wdata0 {rsrc}
rwd1 wdsrco wdata1 {rsrc}
rwd2 wdsrce wdata2 {rsrc}
rwd3 wdsrco wdata3 {rsrc}
rwd4 wdsrce wdata4 {rsrc}
rwd5 wdsrco wdata5 {rsrc}
rwd6 wdsrce wdata6 {rsrc}
rwd7 wdsrco wdata7 {rsrc}
rwd8 wdsrce wdata8 {rsrc}
rwd9 wdsrco wdata9 {rsrc}
rwd10 wdsrce wdata10 {rsrc}
rwd11 wdsrco wdata11 {rsrc}
rwd12 wdsrce wdata12 {rsrc}
rwd13 wdsrco wdata13 {rsrc}
rwd14 wdsrce wdata14 {rsrc}
rwd15 wdsrco wdata15 {rsrc}

* the blocks that take the pins, wired as in rf16x16
xcg clk wen clk_r clk_w clk_s pch_b sdl_rst rwl_en wwl_en vddp 0 clock_gen
xrdec clk_r raddr0 raddr1 raddr2 raddr3 ren rst rwl_en
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 vddp 0 read_decoder
xwdec clk_r clk_w waddr0 waddr1 waddr2 waddr3 wen rst wwl_en
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 vddp 0 write_decoder
xdr clk_w wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 wdata7 wdata8 wdata9 wdata10 wdata11 wdata12 wdata13 wdata14 wdata15
+ wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15 vddp 0 data_register
* the read data and error inputs of the isolation gates are held low; only PD, CLK and rst matter here
xps pd clk vdd vddp rst
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ rdata0 rdata1 rdata2 rdata3 rdata4 rdata5 rdata6 rdata7 rdata8 rdata9 rdata10 rdata11 rdata12 rdata13 rdata14 rdata15 err 0 power_switch

* write drivers on the write data register
xwr0 wd0 wbl0 wblb0 vddp 0 write_driver
xwr1 wd1 wbl1 wblb1 vddp 0 write_driver
xwr2 wd2 wbl2 wblb2 vddp 0 write_driver
xwr3 wd3 wbl3 wblb3 vddp 0 write_driver
xwr4 wd4 wbl4 wblb4 vddp 0 write_driver
xwr5 wd5 wbl5 wblb5 vddp 0 write_driver
xwr6 wd6 wbl6 wblb6 vddp 0 write_driver
xwr7 wd7 wbl7 wblb7 vddp 0 write_driver
xwr8 wd8 wbl8 wblb8 vddp 0 write_driver
xwr9 wd9 wbl9 wblb9 vddp 0 write_driver
xwr10 wd10 wbl10 wblb10 vddp 0 write_driver
xwr11 wd11 wbl11 wblb11 vddp 0 write_driver
xwr12 wd12 wbl12 wblb12 vddp 0 write_driver
xwr13 wd13 wbl13 wblb13 vddp 0 write_driver
xwr14 wd14 wbl14 wblb14 vddp 0 write_driver
xwr15 wd15 wbl15 wblb15 vddp 0 write_driver

* The slices as lumped loads on the slice-wide controls: 16 pin figures of the extracted slice from the
* capture bench at tt (clk_s 15.0 fF, pch_b 4.3 fF, sdl_rst 1.1 fF), the error register's clock
* inverter, and the 16.2 fF of wire of rf16x16 on each.
ccks clk_s 0 258f
cpch pch_b 0 84.5f
crst sdl_rst 0 33.5f

* Wordline loads: the gates of the row's read devices (16 of 0.8u) or write access devices (32 of
* 0.3u) as one device each, and the wire (the drawn column's 0.92 fF of rwl and 1.18 fF of wwl a column,
* from its extraction, and 1 fF from the decoder). Bitlines: 16 access drains and the wire.
xlr0 0 rwl0 0 0 sg13_lv_nmos w=12.8u l=0.13u
cw_rwl0 rwl0 0 15.7f
xlr1 0 rwl1 0 0 sg13_lv_nmos w=12.8u l=0.13u
cw_rwl1 rwl1 0 15.7f
xlr2 0 rwl2 0 0 sg13_lv_nmos w=12.8u l=0.13u
cw_rwl2 rwl2 0 15.7f
xlr3 0 rwl3 0 0 sg13_lv_nmos w=12.8u l=0.13u
cw_rwl3 rwl3 0 15.7f
xlr4 0 rwl4 0 0 sg13_lv_nmos w=12.8u l=0.13u
cw_rwl4 rwl4 0 15.7f
xlr5 0 rwl5 0 0 sg13_lv_nmos w=12.8u l=0.13u
cw_rwl5 rwl5 0 15.7f
xlr6 0 rwl6 0 0 sg13_lv_nmos w=12.8u l=0.13u
cw_rwl6 rwl6 0 15.7f
xlr7 0 rwl7 0 0 sg13_lv_nmos w=12.8u l=0.13u
cw_rwl7 rwl7 0 15.7f
xlr8 0 rwl8 0 0 sg13_lv_nmos w=12.8u l=0.13u
cw_rwl8 rwl8 0 15.7f
xlr9 0 rwl9 0 0 sg13_lv_nmos w=12.8u l=0.13u
cw_rwl9 rwl9 0 15.7f
xlr10 0 rwl10 0 0 sg13_lv_nmos w=12.8u l=0.13u
cw_rwl10 rwl10 0 15.7f
xlr11 0 rwl11 0 0 sg13_lv_nmos w=12.8u l=0.13u
cw_rwl11 rwl11 0 15.7f
xlr12 0 rwl12 0 0 sg13_lv_nmos w=12.8u l=0.13u
cw_rwl12 rwl12 0 15.7f
xlr13 0 rwl13 0 0 sg13_lv_nmos w=12.8u l=0.13u
cw_rwl13 rwl13 0 15.7f
xlr14 0 rwl14 0 0 sg13_lv_nmos w=12.8u l=0.13u
cw_rwl14 rwl14 0 15.7f
xlr15 0 rwl15 0 0 sg13_lv_nmos w=12.8u l=0.13u
cw_rwl15 rwl15 0 15.7f
xlw0 0 wwl0 0 0 sg13_lv_nmos w=9.6u l=0.13u
cw_wwl0 wwl0 0 19.9f
xlw1 0 wwl1 0 0 sg13_lv_nmos w=9.6u l=0.13u
cw_wwl1 wwl1 0 19.9f
xlw2 0 wwl2 0 0 sg13_lv_nmos w=9.6u l=0.13u
cw_wwl2 wwl2 0 19.9f
xlw3 0 wwl3 0 0 sg13_lv_nmos w=9.6u l=0.13u
cw_wwl3 wwl3 0 19.9f
xlw4 0 wwl4 0 0 sg13_lv_nmos w=9.6u l=0.13u
cw_wwl4 wwl4 0 19.9f
xlw5 0 wwl5 0 0 sg13_lv_nmos w=9.6u l=0.13u
cw_wwl5 wwl5 0 19.9f
xlw6 0 wwl6 0 0 sg13_lv_nmos w=9.6u l=0.13u
cw_wwl6 wwl6 0 19.9f
xlw7 0 wwl7 0 0 sg13_lv_nmos w=9.6u l=0.13u
cw_wwl7 wwl7 0 19.9f
xlw8 0 wwl8 0 0 sg13_lv_nmos w=9.6u l=0.13u
cw_wwl8 wwl8 0 19.9f
xlw9 0 wwl9 0 0 sg13_lv_nmos w=9.6u l=0.13u
cw_wwl9 wwl9 0 19.9f
xlw10 0 wwl10 0 0 sg13_lv_nmos w=9.6u l=0.13u
cw_wwl10 wwl10 0 19.9f
xlw11 0 wwl11 0 0 sg13_lv_nmos w=9.6u l=0.13u
cw_wwl11 wwl11 0 19.9f
xlw12 0 wwl12 0 0 sg13_lv_nmos w=9.6u l=0.13u
cw_wwl12 wwl12 0 19.9f
xlw13 0 wwl13 0 0 sg13_lv_nmos w=9.6u l=0.13u
cw_wwl13 wwl13 0 19.9f
xlw14 0 wwl14 0 0 sg13_lv_nmos w=9.6u l=0.13u
cw_wwl14 wwl14 0 19.9f
xlw15 0 wwl15 0 0 sg13_lv_nmos w=9.6u l=0.13u
cw_wwl15 wwl15 0 19.9f
cwbl0 wbl0 0 15f
cwblb0 wblb0 0 15f
cwbl1 wbl1 0 15f
cwblb1 wblb1 0 15f
cwbl2 wbl2 0 15f
cwblb2 wblb2 0 15f
cwbl3 wbl3 0 15f
cwblb3 wblb3 0 15f
cwbl4 wbl4 0 15f
cwblb4 wblb4 0 15f
cwbl5 wbl5 0 15f
cwblb5 wblb5 0 15f
cwbl6 wbl6 0 15f
cwblb6 wblb6 0 15f
cwbl7 wbl7 0 15f
cwblb7 wblb7 0 15f
cwbl8 wbl8 0 15f
cwblb8 wblb8 0 15f
cwbl9 wbl9 0 15f
cwblb9 wblb9 0 15f
cwbl10 wbl10 0 15f
cwblb10 wblb10 0 15f
cwbl11 wbl11 0 15f
cwblb11 wblb11 0 15f
cwbl12 wbl12 0 15f
cwblb12 wblb12 0 15f
cwbl13 wbl13 0 15f
cwblb13 wblb13 0 15f
cwbl14 wbl14 0 15f
cwblb14 wblb14 0 15f
cwbl15 wbl15 0 15f
cwblb15 wblb15 0 15f

cl_rdata0 rdata0 0 10f
cl_rdata1 rdata1 0 10f
cl_rdata2 rdata2 0 10f
cl_rdata3 rdata3 0 10f
cl_rdata4 rdata4 0 10f
cl_rdata5 rdata5 0 10f
cl_rdata6 rdata6 0 10f
cl_rdata7 rdata7 0 10f
cl_rdata8 rdata8 0 10f
cl_rdata9 rdata9 0 10f
cl_rdata10 rdata10 0 10f
cl_rdata11 rdata11 0 10f
cl_rdata12 rdata12 0 10f
cl_rdata13 rdata13 0 10f
cl_rdata14 rdata14 0 10f
cl_rdata15 rdata15 0 10f
cl_err err 0 10f

vwake wake 0 {wake*vdd}

.options method=gear trtol=1
.save v(clk) v(vdd) v(wake) v(pd) v(ren) v(wen) v(raddr0) v(waddr0) v(wdata0) v(rwl_en) v(wwl_en) v(xps.hold)
+ v(rwl0) v(rwl1) v(rwl2) v(rwl3) v(rwl4) v(rwl5) v(rwl6) v(rwl7)
+ v(rwl8) v(rwl9) v(rwl10) v(rwl11) v(rwl12) v(rwl13) v(rwl14) v(rwl15)
+ v(wwl0) v(wwl1) v(wwl2) v(wwl3) v(wwl4) v(wwl5) v(wwl6) v(wwl7)
+ v(wwl8) v(wwl9) v(wwl10) v(wwl11) v(wwl12) v(wwl13) v(wwl14) v(wwl15)
+ v(wd0) v(wd1) v(wd2) v(wd3) v(wd4) v(wd5) v(wd6) v(wd7)
+ v(wd8) v(wd9) v(wd10) v(wd11) v(wd12) v(wd13) v(wd14) v(wd15)
+ v(xrdec.a0) v(xrdec.a1) v(xrdec.a2) v(xrdec.a3) v(xrdec.ab0) v(xrdec.ab1) v(xrdec.ab2) v(xrdec.ab3)
+ v(xwdec.a0) v(xwdec.a1) v(xwdec.a2) v(xwdec.a3) v(xwdec.ab0) v(xwdec.ab1) v(xwdec.ab2) v(xwdec.ab3)
+ v(xrdec.en) v(xwdec.en) v(xps.q1) v(clk_w)
* starts in power-down with every node at 0, as the whole-macro benches do
.tran {tstep} {tstop} uic

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata waves.txt all
.endc
.end
