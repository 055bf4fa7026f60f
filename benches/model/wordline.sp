* wordline: clock pin to read wordline, slice clock and ERR, on clock_gen, read_decoder and error_tree with the macro's loads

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

* Wordline loads: the sixteen cells of rows 0 and 8, written to 1 at the start with their local bitlines
* held high, and 12.2 fF of wire each. Real cells keep the load right when the cell is resized or drawn.
vwwlldsrc wwlldsrc 0 pwl(0 {vdd} 0.05n {vdd} 0.1n 0 0.5n 0 0.55n {vdd})
xdwwlld wwlldsrc wwlld vdd 0 inv wn=1.0u wp=4.0u
xr0c0 wwlld vdd 0 rwl0 vdd vdd 0 bitcell
xr0c1 wwlld vdd 0 rwl0 vdd vdd 0 bitcell
xr0c2 wwlld vdd 0 rwl0 vdd vdd 0 bitcell
xr0c3 wwlld vdd 0 rwl0 vdd vdd 0 bitcell
xr0c4 wwlld vdd 0 rwl0 vdd vdd 0 bitcell
xr0c5 wwlld vdd 0 rwl0 vdd vdd 0 bitcell
xr0c6 wwlld vdd 0 rwl0 vdd vdd 0 bitcell
xr0c7 wwlld vdd 0 rwl0 vdd vdd 0 bitcell
xr0c8 wwlld vdd 0 rwl0 vdd vdd 0 bitcell
xr0c9 wwlld vdd 0 rwl0 vdd vdd 0 bitcell
xr0c10 wwlld vdd 0 rwl0 vdd vdd 0 bitcell
xr0c11 wwlld vdd 0 rwl0 vdd vdd 0 bitcell
xr0c12 wwlld vdd 0 rwl0 vdd vdd 0 bitcell
xr0c13 wwlld vdd 0 rwl0 vdd vdd 0 bitcell
xr0c14 wwlld vdd 0 rwl0 vdd vdd 0 bitcell
xr0c15 wwlld vdd 0 rwl0 vdd vdd 0 bitcell
xr8c0 wwlld vdd 0 rwl8 vdd vdd 0 bitcell
xr8c1 wwlld vdd 0 rwl8 vdd vdd 0 bitcell
xr8c2 wwlld vdd 0 rwl8 vdd vdd 0 bitcell
xr8c3 wwlld vdd 0 rwl8 vdd vdd 0 bitcell
xr8c4 wwlld vdd 0 rwl8 vdd vdd 0 bitcell
xr8c5 wwlld vdd 0 rwl8 vdd vdd 0 bitcell
xr8c6 wwlld vdd 0 rwl8 vdd vdd 0 bitcell
xr8c7 wwlld vdd 0 rwl8 vdd vdd 0 bitcell
xr8c8 wwlld vdd 0 rwl8 vdd vdd 0 bitcell
xr8c9 wwlld vdd 0 rwl8 vdd vdd 0 bitcell
xr8c10 wwlld vdd 0 rwl8 vdd vdd 0 bitcell
xr8c11 wwlld vdd 0 rwl8 vdd vdd 0 bitcell
xr8c12 wwlld vdd 0 rwl8 vdd vdd 0 bitcell
xr8c13 wwlld vdd 0 rwl8 vdd vdd 0 bitcell
xr8c14 wwlld vdd 0 rwl8 vdd vdd 0 bitcell
xr8c15 wwlld vdd 0 rwl8 vdd vdd 0 bitcell
cw_rwl0 rwl0 0 12.2f
cw_rwl8 rwl8 0 12.2f

* slice pins of the drawn slice at tt (15.0, 4.3 and 1.1 fF each) for 16 slices and wire
cclks clk_s 0 256.2f
cpch pch_b 0 84.5f
crst sdl_rst 0 33.5f

* Error register: bit 0's error input is low at the falling edge at 3.5 ns, high at 8.5 ns and low again
* at 13.5 ns, from a minimum inverter; the other bits stay low. ERR comes out
* through the output isolation NOR of power_switch (hold low, at its size) into the pin load of the
* pin timing bench.
verrsrc errsrc 0 pwl(0 {vdd} 5.0n {vdd} 5.05n 0 10.5n 0 10.55n {vdd})
xderr errsrc err0 vdd 0 inv wn=0.15u wp=0.3u
xet err0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clk_s 0 err_b vdd 0 error_tree
xiso 0 err_b err vdd 0 nor2 wn=0.3u wp=1.0u
cl_err err 0 10f

.options method=gear reltol=1e-4
.save v(vdd) v(clk) v(rwl_en) v(rwl0) v(clk_s) v(err)
.param tmax=10p
.tran {tmax} 15n uic

.control
set num_threads=1
run
let vh = v(vdd)[0]/2
meas tran pulse trig v(clk) val=vh td=10.5n rise=1 targ v(rwl_en) val=vh td=10.5n rise=1
meas tran wordline trig v(rwl_en) val=vh td=10.5n rise=1 targ v(rwl0) val=vh td=10.5n rise=1
meas tran slice_rise trig v(clk) val=vh td=10.5n rise=1 targ v(clk_s) val=vh td=10.5n rise=1
meas tran slice_fall trig v(clk) val=vh td=10.5n fall=1 targ v(clk_s) val=vh td=10.5n fall=1
meas tran err_rise trig v(clk) val=vh td=8n fall=1 targ v(err) val=vh td=8n rise=1
meas tran err_fall trig v(clk) val=vh td=13n fall=1 targ v(err) val=vh td=13n fall=1
let pulse_ns = pulse*1e9
let wordline_ns = wordline*1e9
let slice_rise_ns = slice_rise*1e9
let slice_fall_ns = slice_fall*1e9
echo "pulse_ns = $&pulse_ns"
echo "wordline_ns = $&wordline_ns"
echo "slice_rise_ns = $&slice_rise_ns"
echo "slice_fall_ns = $&slice_fall_ns"
let err_rise_ns = err_rise*1e9
let err_fall_ns = err_fall*1e9
echo "err_rise_ns = $&err_rise_ns"
echo "err_fall_ns = $&err_fall_ns"
.endc
.end
