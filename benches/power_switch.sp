* power_switch block testbench
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include ../cells/inv.sp
.include ../cells/nand2.sp
.include ../cells/nor2.sp
.include ../cells/power_switch.sp

* clk edges at the pin land near 10n + k*5n. pd falls 100 ps after the rising edge at 25n,
* as from a flip-flop, and rises again at 82n.
.param tpd=25.1n

* supplies, the block alone on vvdd
vvdd vdd 0 {vdd}
vio vio 0 {vdd}

* pad drivers
vclk clk_src 0 pulse(0 {vdd} 10n 50p 50p 2.45n 5n)
xck1 clk_src clk_n vio 0 inv wn=0.3u wp=0.6u
xck2 clk_n clk vio 0 inv wn=1u wp=2u
vpd pd_src 0 pwl(0 {vdd} {tpd} {vdd} {tpd+50p} 0 82.1n 0 82.15n {vdd})
xpd1 pd_src pd_n vio 0 inv wn=0.3u wp=0.6u
xpd2 pd_n pd vio 0 inv wn=0.3u wp=0.6u

* collapse switch, closed only for the collapsed leakage run
vcol col 0 dc 0
scol vddp 0 col 0 swcol
.model swcol sw(vt=0.6 vh=0.1 ron=1 roff=1e13)

* periphery stand-in on vddp, 2 pF switched at 200 MHz plus 1 pF static
xpre clk pclk vddp 0 inv wn=2u wp=4u
xb0 pclk b0 vddp 0 inv wn=2u wp=4u
xb1 pclk b1 vddp 0 inv wn=2u wp=4u
xb2 pclk b2 vddp 0 inv wn=2u wp=4u
xb3 pclk b3 vddp 0 inv wn=2u wp=4u
xb4 pclk b4 vddp 0 inv wn=2u wp=4u
xb5 pclk b5 vddp 0 inv wn=2u wp=4u
xb6 pclk b6 vddp 0 inv wn=2u wp=4u
xb7 pclk b7 vddp 0 inv wn=2u wp=4u
cb0 b0 0 250f
cb1 b1 0 250f
cb2 b2 0 250f
cb3 b3 0 250f
cb4 b4 0 250f
cb5 b5 0 250f
cb6 b6 0 250f
cb7 b7 0 250f
cstatic vddp 0 1p
* off NMOS standing in for the leakage of the rest of the periphery
xleak vddp 0 0 0 sg13_lv_nmos w=200u l=0.13u

* wordline drivers, a minimum PMOS holding rwl0 and wwl0 high
xdr vddp 0 rwl0 vddp sg13_lv_pmos w=0.15u l=0.13u
xdw vddp 0 wwl0 vddp sg13_lv_pmos w=0.15u l=0.13u

* read data drivers, all low so the outputs show the isolation
xrdq vddp rdqb vddp 0 inv wn=0.3u wp=0.6u

xdut pd clk vdd vddp rst
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rdqb rdqb rdqb rdqb rdqb rdqb rdqb rdqb rdqb rdqb rdqb rdqb rdqb rdqb rdqb rdqb rdqb
+ rdata0 rdata1 rdata2 rdata3 rdata4 rdata5 rdata6 rdata7 rdata8 rdata9 rdata10 rdata11 rdata12 rdata13 rdata14 rdata15 err 0
+ power_switch

* wordline loads
crwl0 rwl0 0 15f
crwl1 rwl1 0 15f
crwl2 rwl2 0 15f
crwl3 rwl3 0 15f
crwl4 rwl4 0 15f
crwl5 rwl5 0 15f
crwl6 rwl6 0 15f
crwl7 rwl7 0 15f
crwl8 rwl8 0 15f
crwl9 rwl9 0 15f
crwl10 rwl10 0 15f
crwl11 rwl11 0 15f
crwl12 rwl12 0 15f
crwl13 rwl13 0 15f
crwl14 rwl14 0 15f
crwl15 rwl15 0 15f
cwwl0 wwl0 0 15f
cwwl1 wwl1 0 15f
cwwl2 wwl2 0 15f
cwwl3 wwl3 0 15f
cwwl4 wwl4 0 15f
cwwl5 wwl5 0 15f
cwwl6 wwl6 0 15f
cwwl7 wwl7 0 15f
cwwl8 wwl8 0 15f
cwwl9 wwl9 0 15f
cwwl10 wwl10 0 15f
cwwl11 wwl11 0 15f
cwwl12 wwl12 0 15f
cwwl13 wwl13 0 15f
cwwl14 wwl14 0 15f
cwwl15 wwl15 0 15f

* output loads
crd0 rdata0 0 10f
crd1 rdata1 0 10f
crd2 rdata2 0 10f
crd3 rdata3 0 10f
crd4 rdata4 0 10f
crd5 rdata5 0 10f
crd6 rdata6 0 10f
crd7 rdata7 0 10f
crd8 rdata8 0 10f
crd9 rdata9 0 10f
crd10 rdata10 0 10f
crd11 rdata11 0 10f
crd12 rdata12 0 10f
crd13 rdata13 0 10f
crd14 rdata14 0 10f
crd15 rdata15 0 10f
cerr err 0 10f

.options trtol=1
.control
set num_threads=1
save vdd vddp v(xdut.hold) v(xdut.gate) rst rwl0 wwl0 rdata0 rdata15 err pd clk i(vvdd)

* leakage with vddp collapsed and the clock stopped
alter vcol dc=1.2
tran 10p 8n
meas tran ileak_col avg i(vvdd) from=4n to=8n
let x = -ileak_col*1e9
echo "leak_collapsed_na = $&x"

* wake from the settled power-down level
* With a 5p step the ss run gave the same drop (9.392 mV) and ramp (4.4995 ns), outside the sign-off run.
alter vcol dc=0
tran 10p 92n
meas tran vddp_pd find v(vddp) at=1n
meas tran vsup find v(vdd) at=1n
let half = 0.5*vsup
meas tran ileak_set avg i(vvdd) from=2n to=8n
let x = -ileak_set*1e9
echo "leak_settled_na = $&x"
echo "vddp_pd_v = $&vddp_pd"

meas tran vddp_on avg v(vddp) from=60n to=80n
meas tran vddp_min min v(vddp) from=60n to=80n
let drop = (vsup - vddp_on)*1e3
let dip = (vsup - vddp_min)*1e3
echo "drop_avg_mv = $&drop"
echo "dip_peak_mv = $&dip"
let level = 0.98*vddp_on
meas tran t_pd when v(pd)=half fall=1
meas tran t_ramp when v(vddp)=level rise=1 from=25n
meas tran t_hold when v(xdut.hold)=half fall=1
let ramp = (t_ramp - t_pd)*1e9
let hrel = (t_hold - t_pd)*1e9
echo "ramp_ns = $&ramp"
echo "hold_release_ns = $&hrel"

* hold checks
meas tran rwl_max max v(rwl0) from=2n to=35n
meas tran wwl_max max v(wwl0) from=2n to=35n
meas tran rdata_max max v(rdata0) from=2n to=35n
meas tran err_max max v(err) from=2n to=35n
meas tran rst_min min v(rst) from=2n to=35n
meas tran rwl_after find v(rwl0) at=50n
meas tran rdata_after find v(rdata15) at=50n
meas tran rst_after find v(rst) at=50n
echo "hold_rwl_max_v = $&rwl_max"
echo "hold_wwl_max_v = $&wwl_max"
echo "hold_rdata_max_v = $&rdata_max"
echo "hold_err_max_v = $&err_max"
echo "hold_rst_min_v = $&rst_min"
echo "after_rwl_v = $&rwl_after  after_rdata_v = $&rdata_after  after_rst_v = $&rst_after"
meas tran ipk min i(vvdd) from=25n to=40n
let x = -ipk*1e3
echo "inrush_peak_ma = $&x"
meas tran iact avg i(vvdd) from=60n to=80n
let x = -iact*1e3
echo "vdd_active_ma = $&x"

* power-down entry
meas tran t_pdr when v(pd)=half rise=1
meas tran t_holdr when v(xdut.hold)=half rise=1
meas tran rwl_pd max v(rwl0) from=84n to=92n
meas tran vddp_end find v(vddp) at=92n
let x = (t_holdr - t_pdr)*1e9
echo "hold_assert_ns = $&x"
echo "pd_rwl_max_v = $&rwl_pd"
echo "vddp_10ns_after_pd_v = $&vddp_end"
.endc
.end
