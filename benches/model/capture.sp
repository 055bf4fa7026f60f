* capture: capture point of the main flip-flop and closing point of the shadow latch, on a bitslice column read through row 0

* Same definitions as the capture bench of the drawn slice: the capture point is the latest SDL crossing
* still captured, before clk_s falls; the shadow latch's close is the latest clk_s rise against the SDL
* crossing that the shadow latch still takes (negative when SDL may cross after clk_s has risen).

* read of cycle 1 at tread, window closing at the clock pin's rise at tclk
.param tread=6n tclk=10n tmax=5p

vdd vdd 0 {vdd}

* clock pin through the pin driver of the macro benches; R at 5 ns, F at 7.5 ns
vclk clk_in 0 pwl(0 {vdd} 50p 0 2.5n 0 2.55n {vdd} 5n {vdd} 5.05n 0 7.5n 0 7.55n {vdd}
+ {tclk} {vdd} {tclk+50p} 0 12.5n 0 12.55n {vdd})
xdclk clk_in clk vdd 0 inv wn=2.0u wp=4.0u

* clock_gen makes clk_s, pch_b and sdl_rst, so the pulses stretch with the corner as in the macro
xcg clk 0 clk_r clk_w clk_s pch_b sdl_rst rwl_en wwl_en vdd 0 clock_gen

* the other 15 slices and the wire, at the extracted slice's pin figures (15.0, 4.3 and 1.1 fF)
ccks clk_s 0 241.2f
cpch pch_b 0 80.3f
crst sdl_rst 0 32.4f
* the generator's other outputs, at the totals of the clock_gen bench
cclkr clk_r 0 16f
cclkw clk_w 0 48f
crwlen rwl_en 0 50f
cwwlen wwl_en 0 50f

* Row 0 is written to 1 and rows 1 to 15 to 0 through the write port before the read, so the column's
* data needs no .ic inside it.
vwdsrc wdsrc 0 pwl(0 {vdd} 1.0n {vdd} 1.05n 0)
vwwl0src wwl0src 0 pwl(0 {vdd} 0.1n {vdd} 0.15n 0 1.9n 0 1.95n {vdd})
vwwlsrc wwlsrc 0 pwl(0 {vdd} 0.1n {vdd} 0.15n 0 0.9n 0 0.95n {vdd})
xdwd wdsrc wd vdd 0 inv wn=0.6u wp=1.2u
xdwwl0 wwl0src wwl0 vdd 0 inv wn=0.5u wp=2.0u
xdwwl wwlsrc wwlo vdd 0 inv wn=1.0u wp=4.0u

* read wordline 0 from tread to the next rise, by a driver of the decoder's size (0.75u/3.0u) with the
* other 15 cells of the row, written to 1 at the start, and its wire
vrwlsrc rwlsrc 0 pwl(0 {vdd} {tread} {vdd} {tread+50p} 0 10n 0 10.05n {vdd})
xdrwl rwlsrc rwl0 vdd 0 inv wn=0.75u wp=3.0u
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
cw_rwl rwl0 0 12.2f

xcol wwl0 wwlo wwlo wwlo wwlo wwlo wwlo wwlo wwlo wwlo wwlo wwlo wwlo wwlo wwlo wwlo
+ rwl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ wd pch_b sdl_rst clk_s qb err vdd vdd 0 bitslice

* loads: RDATA's output isolation NOR (power_switch's, hold low) into the pin load of the pin timing bench,
* and an error tree input
xlqb qb 0 rdata vdd 0 nor2 wn=0.3u wp=1.0u
cqb qb 0 6f
cl_rdata rdata 0 10f
xlerr err 0 err_tree vdd 0 nor2 wn=0.3u wp=1.0u
cerr err 0 8f

.options method=gear reltol=1e-4
.csparam tmax={tmax}

.control
set num_threads=1
option trtol=1
save v(vdd) v(clk) v(rdata) v(xcol.xrd.sdl) v(clk_s) v(xcol.xrd.q) v(xcol.xrd.sh)
let tstep = tmax/5

* Reference read, far from both edges. It runs on through a cycle with no read, so RDATA rises after
* the clock pin falls at 7.5 ns and falls after it falls at 12.5 ns.
tran $&tstep 14.5n 0 $&tmax
let vh = mean(v(vdd))/2
set vh = "$&vh"
let t_sdl = 0
let t_clkf = 0
let t_clkr = 0
meas tran t_sdl when v(xcol.xrd.sdl)=$vh rise=1 from=5.2n
meas tran t_clkf when v(clk_s)=$vh fall=1 from=7n
meas tran t_clkr when v(clk_s)=$vh rise=1 from=9n
let found = (t_sdl gt 0) and (t_clkf gt 0) and (t_clkr gt 0)
if found eq 0
  echo "capture_reference_ok = 0"
  quit
end
echo "capture_reference_ok = 1"
meas tran rdata_rise trig v(clk) val=$vh td=7n fall=1 targ v(rdata) val=$vh td=7n rise=1
meas tran rdata_fall trig v(clk) val=$vh td=12n fall=1 targ v(rdata) val=$vh td=12n fall=1
let x = rdata_rise*1e9
echo "rdata_rise_ns = $&x"
let x = rdata_fall*1e9
echo "rdata_fall_ns = $&x"
let dly = t_sdl - 6e-9
set dly = "$&dly"
set clkf = "$&t_clkf"
set clkr = "$&t_clkr"

* Capture sweep: SDL first 150 ps before the clk_s fall (captured), then 50 ps after (missed), then ten
* halvings of the bracket. Each run keeps the SDL crossing it actually gave.
set captured = 1
set missed = -1
set ends_ok = 1
set lo = -50e-12
set hi = 150e-12
set k = 0
while $k lt 12
  if $k eq 0
    set ahead = $hi
  else
    if $k eq 1
      set ahead = $lo
    else
      let mid = ($hi + $lo)/2
      set ahead = "$&mid"
    end
  end
  let tr = $clkf - $dly - $ahead
  alterparam tread = $&tr
  reset
  tran $&tstep 10.05n 0 $&tmax
  let t_sdl = 0
  let t_clkf = 0
  meas tran t_sdl when v(xcol.xrd.sdl)=$vh rise=1 from=5.2n
  meas tran t_clkf when v(clk_s)=$vh fall=1 from=7n
  meas tran v_q find v(xcol.xrd.q) at=10n
  if (t_sdl le 0) or (t_clkf le 0)
    set ends_ok = 0
  end
  let d = t_clkf - t_sdl
  let one = v_q gt $vh
  if one
    if d lt $captured
      set captured = "$&d"
    end
    set hi = $ahead
  else
    if d gt $missed
      set missed = "$&d"
    end
    set lo = $ahead
  end
  if ($k eq 0) and (one eq 0)
    set ends_ok = 0
  end
  if ($k eq 1) and (one eq 1)
    set ends_ok = 0
  end
  let n = $k + 1
  set k = "$&n"
end
echo "capture_sweep_ok = $ends_ok"
let x = $captured*1e12
echo "capture_point_ps = $&x"
let x = $missed*1e12
echo "capture_missed_ps = $&x"

* Shadow sweep: the read held late, past the capture edge, and the closing clk_s rise moved from
* 60 ps after its SDL crossing (taken) to 100 ps before it (lost), then ten halvings.
alterparam tread=8.5n
let late = 8.5e-9 + $dly - $clkr + 10e-9
set late = "$&late"
set taken = 1
set lost = -1
set ends_ok = 1
set lo = -100e-12
set hi = 60e-12
set k = 0
while $k lt 12
  if $k eq 0
    set ahead = $hi
  else
    if $k eq 1
      set ahead = $lo
    else
      let mid = ($hi + $lo)/2
      set ahead = "$&mid"
    end
  end
  let tc = $late + $ahead
  alterparam tclk = $&tc
  reset
  tran $&tstep 11n 0 $&tmax
  let t_sdl = 0
  let t_clkr = 0
  meas tran t_sdl when v(xcol.xrd.sdl)=$vh rise=1 from=5.2n
  meas tran t_clkr when v(clk_s)=$vh rise=1 from=8n
  meas tran v_sh find v(xcol.xrd.sh) at=10.8n
  if (t_sdl le 0) or (t_clkr le 0)
    set ends_ok = 0
  end
  let d = t_clkr - t_sdl
  let one = v_sh gt $vh
  if one
    if d lt $taken
      set taken = "$&d"
    end
    set hi = $ahead
  else
    if d gt $lost
      set lost = "$&d"
    end
    set lo = $ahead
  end
  if ($k eq 0) and (one eq 0)
    set ends_ok = 0
  end
  if ($k eq 1) and (one eq 1)
    set ends_ok = 0
  end
  let n = $k + 1
  set k = "$&n"
end
echo "shadow_sweep_ok = $ends_ok"
let x = $taken*1e12
echo "shadow_close_ps = $&x"
let x = $lost*1e12
echo "shadow_lost_ps = $&x"
.endc
.end
