* clock_gen block testbench
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include ../cells/inv.sp
.include ../cells/nand2.sp
.include ../cells/nand3.sp
.include ../cells/nor2.sp
.include ../cells/dffr.sp
.include ../cells/clock_gen.sp

.param half=2.5n
.param period=5n

vddp vddp 0 {vdd}
vss vss 0 0

* clk and wen drivers
* The sources are inverted because the driver inverts. clk rises at 1, 6, 11 and 16 ns.
* wen is high for the edges at 6 and 16 ns and low for 1 and 11 ns, and it changes exactly
* at the falling edges 3.5, 8.5 and 13.5 ns, the worst case for a clk_w glitch.
vclkin clk_in 0 pulse({vdd} 0 1n 50p 50p {half-50p} {period})
xclkdrv clk_in clk vddp vss inv wn=2.0u wp=4.0u
vwenin wen_in 0 pwl(0 {vdd} 3.5n {vdd} 3.55n 0 8.5n 0 8.55n {vdd} 13.5n {vdd} 13.55n 0)
xwendrv wen_in wen vddp vss inv wn=0.3u wp=0.6u

xdut clk wen clk_r clk_w clk_s pch_b sdl_rst rwl_en wwl_en vddp vss clock_gen

* clk_r load
* Six dffr clock pins: two real, four as 2.0 fF each, and 8 fF of wire.
* xra0 toggles every cycle to time the address change.
xra0 qra0b clk_r vss qra0 qra0b vddp vss dffr
xra1 vss clk_r vss qra1 qra1b vddp vss dffr
cclkrpins clk_r vss 8f
cclkr clk_r vss 8f

* read decoder replica on the toggling address bit
* Address buffers from the slave node, predecode nand2 and inverter, row nand3 with rwl_en tied high,
* wordline driver, all at the read decoder's sizes. The loads are estimates (a second nand input on the
* buffer, four row gates and wire on pre, 16 read gates of 0.6u and wire on rwl_rep).
xrb1 qra0b abuf_b vddp vss inv wn=0.4u wp=0.8u
xrb2 abuf_b abuf vddp vss inv wn=0.6u wp=1.2u
cabuf abuf vss 4f
xrp1 abuf vddp pre_b vddp vss nand2 wn=0.5u wp=0.6u
xrp2 pre_b pre vddp vss inv wn=0.9u wp=1.2u
cpre pre vss 12f
xrp3 pre vddp vddp row_b vddp vss nand3 wn=1.2u wp=0.15u
xrp3e row_b vddp vddp vddp sg13_lv_pmos w=0.6u l=0.13u
xrp4 row_b rwl_rep vddp vss inv wn=1.5u wp=3.0u
crwlrep rwl_rep vss 30f

* clk_w load: 20 dffr clock pins (two real, 18 as 2.0 fF) and 12 fF of wire
xwa0 qwa0b clk_w vss qwa0 qwa0b vddp vss dffr
xwa1 vss clk_w vss qwa1 qwa1b vddp vss dffr
cclkwpins clk_w vss 36f
cclkw clk_w vss 12f

* clk_s load: 16 slice clock pins of 15 fF (the drawn slice, extracted, at tt), the error register and
* 16 fF of wire
xerr vss clk_s vss qerr qerrb vddp vss dffr
cclkspins clk_s vss 240f
cclks clk_s vss 16f

* pch_b load: 16 slice pins of 4.3 fF (the drawn slice, extracted, at tt), as six real 0.6u gates and
* 63 fF, and 16 fF of wire
.subckt pchload g vddp
xp0 vddp g vddp vddp sg13_lv_pmos w=0.6u l=0.13u
xp1 vddp g vddp vddp sg13_lv_pmos w=0.6u l=0.13u
xp2 vddp g vddp vddp sg13_lv_pmos w=0.6u l=0.13u
.ends pchload
xpl0 pch_b vddp pchload
xpl1 pch_b vddp pchload
cpchpins pch_b vss 63f
cpch pch_b vss 16f

* sdl_rst load: 16 slice pins of 1.1 fF (the drawn slice, extracted, at tt), as four real 1.0u gates and
* 13 fF, and 16 fF of wire
.subckt rstload g vss
xn0 vss g vss vss sg13_lv_nmos w=1.0u l=0.13u
.ends rstload
xsl0 sdl_rst vss rstload
xsl1 sdl_rst vss rstload
xsl2 sdl_rst vss rstload
xsl3 sdl_rst vss rstload
csdlpins sdl_rst vss 13f
csdl sdl_rst vss 16f

* rwl_en and wwl_en loads: 16 row nand3 inputs each (4 real, 12 as 2.3 fF on the write side and 3.7 fF
* on the wider read side, whose enable P is 0.75u) and 12 fF of wire
.subckt decload g vddp vss wn=0.6u wp=0.5u
xn0 g vddp vddp y vddp vss nand3 wn={wn} wp={wp}
.ends decload
xrl0 rwl_en vddp vss decload wn=1.2u wp=0.75u
xrl1 rwl_en vddp vss decload wn=1.2u wp=0.75u
xrl2 rwl_en vddp vss decload wn=1.2u wp=0.75u
xrl3 rwl_en vddp vss decload wn=1.2u wp=0.75u
crwlpins rwl_en vss 45f
crwl rwl_en vss 12f
xwl0 wwl_en vddp vss decload
xwl1 wwl_en vddp vss decload
xwl2 wwl_en vddp vss decload
xwl3 wwl_en vddp vss decload
cwwlpins wwl_en vss 27f
cwwl wwl_en vss 12f

.options trtol=1
.tran 2p 18n

.control
set num_threads=1
save vddp clk clk_r clk_w clk_s pch_b sdl_rst rwl_en wwl_en qra0 pre rwl_rep
run
meas tran rail find v(vddp) at=1n
let h = rail/2

* edges of the cycle at 6 ns, and the address change of the one at 11 ns
meas tran tr when v(clk)=$&h rise=1 td=5.5n
meas tran tf when v(clk)=$&h fall=1 td=8n
meas tran tr3 when v(clk)=$&h rise=1 td=10.5n
meas tran pchf when v(pch_b)=$&h fall=1 td=5.5n
meas tran pchr when v(pch_b)=$&h rise=1 td=5.5n
meas tran rwlf when v(rwl_en)=$&h fall=1 td=5.5n
meas tran rwlr when v(rwl_en)=$&h rise=1 td=5.5n
meas tran sdlr when v(sdl_rst)=$&h rise=1 td=5.5n
meas tran sdlf when v(sdl_rst)=$&h fall=1 td=5.5n
meas tran cksr when v(clk_s)=$&h rise=1 td=5.5n
meas tran cksf when v(clk_s)=$&h fall=1 td=8n
meas tran wwlr when v(wwl_en)=$&h rise=1 td=5.5n
meas tran wwlf when v(wwl_en)=$&h fall=1 td=8n
meas tran ckrr when v(clk_r)=$&h rise=1 td=5.5n
meas tran ckwr when v(clk_w)=$&h rise=1 td=5.5n
meas tran qa2 when v(qra0)=$&h cross=1 td=5.5n
meas tran qa3 when v(qra0)=$&h cross=1 td=10.5n
meas tran pre2 when v(pre)=$&h cross=1 td=5.5n
meas tran pre3 when v(pre)=$&h cross=1 td=10.5n
meas tran dec2 when v(rwl_rep)=$&h cross=1 td=5.5n
meas tran dec3 when v(rwl_rep)=$&h cross=1 td=10.5n

* clk_w pulses: one for the edge at 6 ns, none at 11 ns, one at 16 ns
meas tran ckwidle max v(clk_w) from=9.5n to=15.9n
meas tran ckwnext when v(clk_w)=$&h rise=1 td=15.5n

let tp_ps = (pchr - pchf)*1e12
let pch_b_fall_ps = (pchf - tr)*1e12
let pch_b_rise_ps = (pchr - tr)*1e12
let rwl_en_rise_ps = (rwlr - tr)*1e12
let rwl_en_fall_ps = (rwlf - tr)*1e12
let sdl_rst_rise_ps = (sdlr - tr)*1e12
let sdl_rst_fall_ps = (sdlf - tr)*1e12
let clk_s_rise_ps = (cksr - tr)*1e12
let clk_s_fall_ps = (cksf - tf)*1e12
let wwl_en_rise_ps = (wwlr - tr)*1e12
let wwl_en_fall_ps = (wwlf - tf)*1e12
let clk_r_rise_ps = (ckrr - tr)*1e12
let clk_w_rise_ps = (ckwr - tr)*1e12
let address_change_ps = max(qa2 - tr, qa3 - tr3)*1e12
let predecode_settle_ps = max(pre2 - tr, pre3 - tr3)*1e12
let decoder_settle_ps = max(dec2 - tr, dec3 - tr3)*1e12
let clk_w_idle_max_v = ckwidle
let clk_w_next_pulse_ns = ckwnext*1e9

echo "tp_ps = $&tp_ps"
echo "pch_b_fall_ps = $&pch_b_fall_ps"
echo "pch_b_rise_ps = $&pch_b_rise_ps"
echo "rwl_en_fall_ps = $&rwl_en_fall_ps"
echo "rwl_en_rise_ps = $&rwl_en_rise_ps"
echo "sdl_rst_rise_ps = $&sdl_rst_rise_ps"
echo "sdl_rst_fall_ps = $&sdl_rst_fall_ps"
echo "clk_s_rise_ps = $&clk_s_rise_ps"
echo "clk_s_fall_ps = $&clk_s_fall_ps"
echo "wwl_en_rise_ps = $&wwl_en_rise_ps"
echo "wwl_en_fall_ps = $&wwl_en_fall_ps"
echo "clk_r_rise_ps = $&clk_r_rise_ps"
echo "clk_w_rise_ps = $&clk_w_rise_ps"
echo "address_change_ps = $&address_change_ps"
echo "predecode_settle_ps = $&predecode_settle_ps"
echo "decoder_settle_ps = $&decoder_settle_ps"
echo "clk_w_idle_max_v = $&clk_w_idle_max_v"
echo "clk_w_next_pulse_ns = $&clk_w_next_pulse_ns"

* ordering checks
let fails = 0
if rwl_en_rise_ps < predecode_settle_ps + 100
  echo "FAIL rwl_en rises less than 100 ps after the predecode settles"
  let fails = fails + 1
end
if rwl_en_fall_ps > pch_b_fall_ps
  echo "FAIL rwl_en falls after pch_b"
  let fails = fails + 1
end
if rwl_en_fall_ps > address_change_ps
  echo "FAIL rwl_en falls after the address changes"
  let fails = fails + 1
end
if pch_b_rise_ps > rwl_en_rise_ps
  echo "FAIL pch_b rises after rwl_en"
  let fails = fails + 1
end
if sdl_rst_rise_ps < clk_s_rise_ps
  echo "FAIL sdl_rst rises before clk_s"
  let fails = fails + 1
end
if sdl_rst_fall_ps > rwl_en_rise_ps
  echo "FAIL sdl_rst falls after rwl_en rises"
  let fails = fails + 1
end
if clk_w_idle_max_v > 0.1
  echo "FAIL clk_w pulses in a cycle without wen"
  let fails = fails + 1
end
if clk_w_next_pulse_ns < 16 or clk_w_next_pulse_ns > 16.6
  echo "FAIL no clk_w pulse at 16 ns"
  let fails = fails + 1
end
echo "ordering_failures = $&fails"
.endc
.end
