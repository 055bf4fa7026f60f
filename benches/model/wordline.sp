* wordline: clock pin to read wordline and to the slice clock, on clock_gen and read_decoder with the macro's loads

.param period=5n t0=1n tr=100p
vdd vdd 0 {vdd}
vclk clksrc 0 pulse(0 {vdd} {t0} {tr} {tr} {period/2-tr} {period})
xck1 clksrc clkb vdd 0 inv wn=1u wp=2u
xck2 clkb clk vdd 0 inv wn=2u wp=4u

* row 0 at edges 0 and 2, row 8 at edge 1, as in the read path bench; edge 2 is timed
vren rensrc 0 {vdd}
vra3 rasrc3 0 pwl(0 0 {t0+0.5*period} 0 {t0+0.5*period+tr} {vdd} {t0+1.5*period} {vdd} {t0+1.5*period+tr} 0)
rren rensrc ren 500
rra0 0 raddr0 500
rra1 0 raddr1 500
rra2 0 raddr2 500
rra3 rasrc3 raddr3 500

xcg clk 0 clk_r clk_w clk_s pch_b sdl_rst rwl_en wwl_en vdd 0 clock_gen
xrdec clk_r raddr0 raddr1 raddr2 raddr3 ren 0 rwl_en
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 vdd 0 read_decoder

* wordline loads: 16 read gates of 0.4u and 12.2 fF of wire
xrl0 0 rwl0 0 0 sg13_lv_nmos w=6.4u l=0.13u
xrl8 0 rwl8 0 0 sg13_lv_nmos w=6.4u l=0.13u
cw_rwl0 rwl0 0 12.2f
cw_rwl8 rwl8 0 12.2f

* slice pins of the drawn slice at tt (15.0, 4.0 and 0.8 fF each) for 16 slices, wire and the error register
cclks clk_s 0 256.2f
xerr 0 clk_s 0 qerr qerrb vdd 0 dffr
cpch pch_b 0 80.2f
crst sdl_rst 0 29.0f

.options method=gear reltol=1e-4
.save v(vdd) v(clk) v(rwl_en) v(rwl0) v(clk_s)
.tran 10p 14n uic

.control
set num_threads=1
run
let vh = v(vdd)[0]/2
meas tran pulse trig v(clk) val=vh td=10.5n rise=1 targ v(rwl_en) val=vh td=10.5n rise=1
meas tran wordline trig v(rwl_en) val=vh td=10.5n rise=1 targ v(rwl0) val=vh td=10.5n rise=1
meas tran slice_rise trig v(clk) val=vh td=10.5n rise=1 targ v(clk_s) val=vh td=10.5n rise=1
meas tran slice_fall trig v(clk) val=vh td=10.5n fall=1 targ v(clk_s) val=vh td=10.5n fall=1
let pulse_ns = pulse*1e9
let wordline_ns = wordline*1e9
let slice_rise_ns = slice_rise*1e9
let slice_fall_ns = slice_fall*1e9
echo "pulse_ns = $&pulse_ns"
echo "wordline_ns = $&wordline_ns"
echo "slice_rise_ns = $&slice_rise_ns"
echo "slice_fall_ns = $&slice_fall_ns"
.endc
.end
