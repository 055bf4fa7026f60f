* capture: capture point of the main flip-flop and closing point of the shadow latch in slice_read, found by stepping the set-dominant latch edge against the slice clock
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include ../cells/inv.sp
.include ../cells/nor2.sp
.include ../cells/nand2.sp
.include ../cells/clock_gen.sp
.include ../cells/bitcell.sp
.include ../cells/slice_read.sp

* read of cycle 1 (R = 5 ns), row 0 stores 1 and row 1 stores 0
* The word line rises after the precharge pulse has ended at every corner (at ss pch_b rises 882 ps after
* the clock edge in the clock_gen bench, near 5.9 ns here).
.param tread=6n sel0=1 sel1=0

* rising clock edge that closes the shadow latch after the read
.param tclk=10n

* supplies, array and periphery on the same rail here
vvdd vdd 0 {vdd}
vvddp vddp 0 {vdd}

* clock source, 50 ps edges, through the clock pin driver of the clock_gen bench
vclk clk_in 0 pwl(0 {vdd} 50p 0 2.5n 0 2.55n {vdd} 5n {vdd} 5.05n 0 7.5n 0 7.55n {vdd}
+ {tclk} {vdd} {tclk+50p} 0 12.5n 0 12.55n {vdd})
xdclk clk_in clk vddp 0 inv wn=2.0u wp=4.0u

* The macro's clock generator makes clk_s, pch_b and sdl_rst, so the precharge and reset pulses stretch and
* shrink with the corner as they do in the macro. wen is held low: no write.
xcg clk 0 clk_r clk_w clk_d pch_d rst_d rwl_en wwl_en vddp 0 clock_gen

* The other 15 slices as lumped pin loads, from the pin figures this bench prints for the extracted slice
* at tt (clk_s 15.0 fF, pch_b 4.3 fF, sdl_rst 1.1 fF), plus the macro's 16.2 fF of wire on each. The error
* register's clock pin (about 2 fF, the estimate of the clock_gen bench) is left out.
ccks clk_d 0 241.2f
cpch pch_d 0 80.3f
crst rst_d 0 32.4f
* the generator's other outputs, lumped at the totals of the clock_gen bench
cclkr clk_r 0 16f
cclkw clk_w 0 48f
crwlen rwl_en 0 50f
cwwlen wwl_en 0 50f

* pin current sensors
vsclk clk_d clk_s 0
vspch pch_d pch_b 0
vsrst rst_d sdl_rst 0

* read word lines, high from tread to the next R
vrwl0 rwl0_in 0 pwl(0 {vdd} {tread} {vdd} {tread+50p} {vdd-sel0*vdd} 10n {vdd-sel0*vdd} 10.05n {vdd})
vrwl1 rwl1_in 0 pwl(0 {vdd} {tread} {vdd} {tread+50p} {vdd-sel1*vdd} 10n {vdd-sel1*vdd} 10.05n {vdd})
xdrwl0 rwl0_in rwl0 vdd 0 inv wn=1u wp=2u
xdrwl1 rwl1_in rwl1 vdd 0 inv wn=1u wp=2u

* row loads: the other 15 bits' read gates (12 um, about 15 fF) and the word line over 16 drawn cells (15 fF)
crwl0 rwl0 0 30f
crwl1 rwl1 0 30f

* array column, rows 0 to 7 on lbl0 and rows 8 to 15 on lbl1
xc0 0 vdd 0 rwl0 lbl0 vdd 0 bitcell
xc1 0 vdd 0 rwl1 lbl0 vdd 0 bitcell
xc2 0 vdd 0 0 lbl0 vdd 0 bitcell
xc3 0 vdd 0 0 lbl0 vdd 0 bitcell
xc4 0 vdd 0 0 lbl0 vdd 0 bitcell
xc5 0 vdd 0 0 lbl0 vdd 0 bitcell
xc6 0 vdd 0 0 lbl0 vdd 0 bitcell
xc7 0 vdd 0 0 lbl0 vdd 0 bitcell
xc8 0 vdd 0 0 lbl1 vdd 0 bitcell
xc9 0 vdd 0 0 lbl1 vdd 0 bitcell
xc10 0 vdd 0 0 lbl1 vdd 0 bitcell
xc11 0 vdd 0 0 lbl1 vdd 0 bitcell
xc12 0 vdd 0 0 lbl1 vdd 0 bitcell
xc13 0 vdd 0 0 lbl1 vdd 0 bitcell
xc14 0 vdd 0 0 lbl1 vdd 0 bitcell
xc15 0 vdd 0 0 lbl1 vdd 0 bitcell
* Bitline wire of the drawn column less the slice's own share, which the extracted slice carries: lbl0 runs
* over all sixteen cells (10.7 fF) and row 0, at its far end, is the slowest read; lbl1 runs over eight (9.2 fF).
clbl0 lbl0 0 10.7f
clbl1 lbl1 0 9.2f
.ic v(xc0.q)={vdd} v(xc0.qb)=0
.ic v(xc1.q)=0 v(xc1.qb)={vdd} v(xc2.q)=0 v(xc2.qb)={vdd} v(xc3.q)=0 v(xc3.qb)={vdd}
.ic v(xc4.q)=0 v(xc4.qb)={vdd} v(xc5.q)=0 v(xc5.qb)={vdd} v(xc6.q)=0 v(xc6.qb)={vdd}
.ic v(xc7.q)=0 v(xc7.qb)={vdd} v(xc8.q)=0 v(xc8.qb)={vdd} v(xc9.q)=0 v(xc9.qb)={vdd}
.ic v(xc10.q)=0 v(xc10.qb)={vdd} v(xc11.q)=0 v(xc11.qb)={vdd} v(xc12.q)=0 v(xc12.qb)={vdd}
.ic v(xc13.q)=0 v(xc13.qb)={vdd} v(xc14.q)=0 v(xc14.qb)={vdd} v(xc15.q)=0 v(xc15.qb)={vdd}

* slice under test
xs lbl0 lbl1 pch_b sdl_rst clk_s qb err vddp 0 slice_read

* loads, isolation NOR on vdd for qb and an error tree input for err
xlqb qb 0 qb_iso vdd 0 nor2 wn=0.3u wp=1.0u
cqb qb 0 6f
xlerr err 0 err_tree vddp 0 nor2 wn=0.3u wp=1.0u
cerr err 0 8f

.control
set num_threads=1
option trtol=1
save v(vddp) v(rwl0) v(rwl1) v(lbl0) v(xs.gbl) v(xs.sdl) v(clk_s) v(pch_b) v(sdl_rst) v(xs.q) v(xs.sh) v(err) i(vsclk) i(vspch) i(vsrst)

* read of a 1
tran 2p 11n 0 10p
let x = mean(v(vddp))
set vs = "$&x"
let x = 0.5*mean(v(vddp))
set vh = "$&x"
let x = 0.95*mean(v(vddp))
set v95 = "$&x"
let x = 0.25*mean(v(vddp))
set vq = "$&x"
meas tran t_rwl when v(rwl0)=$vh rise=1 from=5n
meas tran t_sdl when v(xs.sdl)=$vh rise=1 from=5.2n
meas tran t_clkf when v(clk_s)=$vh fall=1 from=7n
meas tran t_clkr when v(clk_s)=$vh rise=1 from=9n
meas tran t_pch when v(pch_b)=$vh fall=1 from=9.9n
meas tran t_lbl when v(lbl0)=$v95 rise=1 from=9.9n
meas tran t_gbl when v(xs.gbl)=$v95 rise=1 from=9.9n
meas tran t_rst when v(sdl_rst)=$vh rise=1 from=9.9n
meas tran t_sdlr when v(xs.sdl)=$vh fall=1 from=9.9n
* pin charge on the rising edges of clk_s and pch_b in cycle 1, taken around each edge
meas tran t_ckr1 when v(clk_s)=$vh rise=1 from=4.9n
meas tran t_pchr1 when v(pch_b)=$vh rise=1 from=5.1n
let a = t_ckr1 - 150e-12
let b = t_ckr1 + 250e-12
meas tran q_clk integ i(vsclk) from=$&a to=$&b
let a = t_pchr1 - 150e-12
let b = t_pchr1 + 250e-12
meas tran q_pch integ i(vspch) from=$&a to=$&b
meas tran t_rstr1 when v(sdl_rst)=$vh rise=1 from=5.1n
let a = t_rstr1 - 150e-12
let b = t_rstr1 + 250e-12
meas tran q_rst integ i(vsrst) from=$&a to=$&b
meas tran v_q find v(xs.q) at=10.8n
meas tran v_sh find v(xs.sh) at=10.8n
meas tran v_err find v(err) at=10.8n
let x = (t_sdl - t_rwl)*1e12
echo "rwl_to_sdl_ps = $&x"
let x = (t_lbl - t_pch)*1e12
echo "lbl_precharge_ps = $&x"
let x = (t_gbl - t_pch)*1e12
echo "gbl_precharge_ps = $&x"
let x = (t_sdlr - t_rst)*1e12
echo "sdl_reset_ps = $&x"
let x = abs(q_clk)/$vs*1e15
echo "clk_s_pin_ff = $&x"
let x = abs(q_pch)/$vs*1e15
echo "pch_b_pin_ff = $&x"
let x = abs(q_rst)/$vs*1e15
echo "sdl_rst_pin_ff = $&x"
let x = (v_q gt $vh) and (v_sh gt $vh) and (v_err lt $vh)
echo "read1_ok = $&x"
let dly = t_sdl - 6e-9
set dly = "$&dly"
set clkf = "$&t_clkf"
set clkr = "$&t_clkr"

* read of a 0, row 1 selected
alterparam sel0=0
alterparam sel1=1
reset
tran 2p 11n 0 10p
meas tran v_q find v(xs.q) at=10.8n
meas tran v_sh find v(xs.sh) at=10.8n
meas tran v_err find v(err) at=10.8n
meas tran lbl_min min v(lbl0) from=5.5n to=10n
meas tran sdl_max max v(xs.sdl) from=5.5n to=10n
let x = (v_q lt $vh) and (v_sh lt $vh) and (v_err lt $vh) and (sdl_max lt $vq)
echo "read0_ok = $&x"
let x = lbl_min/$vs*100
echo "lbl_read0_min_pct = $&x"
alterparam sel0=1
alterparam sel1=0

* capture sweep: the read is moved so sdl crosses from 100 ps after to 160 ps before the clk_s fall
set cap = 1
set miss = -1
set early_reads = 0
set early_bad = 0
set late_reads = 0
set late_bad = 0
* a late read (50 ps after the edge) and an early one (150 ps before it), then bisection between them
* down to 2 ps; each run records the SDL crossing it actually gave
set lo = -50e-12
set hi = 150e-12
set ahead = $lo
set k = 0
set more = 1
while $more gt 0
  let tr = $clkf - $dly - $ahead
  alterparam tread = $&tr
  reset
  tran 2p 11n 0 10p
  let t_sdl = 0
  meas tran t_sdl when v(xs.sdl)=$vh rise=1 from=5.2n
  meas tran t_clkf when v(clk_s)=$vh fall=1 from=7n
  meas tran v_q find v(xs.q) at=10.8n
  meas tran v_sh find v(xs.sh) at=10.8n
  meas tran v_err find v(err) at=10.8n
  let d = t_clkf - t_sdl
  let one_q = v_q gt $vh
  let one_sh = v_sh gt $vh
  let one_err = v_err gt $vh
  if one_q
    if d lt $cap
      set cap = "$&d"
    end
  else
    if d gt $miss
      set miss = "$&d"
    end
  end
  if d gt 100e-12
    let n = $early_reads + 1
    set early_reads = "$&n"
    if (not one_q) or (not one_sh) or one_err
      let n = $early_bad + 1
      set early_bad = "$&n"
    end
  end
  if d lt 0
    let n = $late_reads + 1
    set late_reads = "$&n"
    if one_q or (not one_sh) or (not one_err)
      let n = $late_bad + 1
      set late_bad = "$&n"
    end
  end
  if $k gt 1
    if one_q
      set hi = $ahead
    else
      set lo = $ahead
    end
  end
  let n = $k + 1
  set k = "$&n"
  if $k eq 1
    set ahead = $hi
  else
    let w = $hi - $lo
    let n = ($hi + $lo)/2
    set ahead = "$&n"
    if w lt 2e-12
      set more = 0
    end
    if $k gt 14
      set more = 0
    end
  end
end
let x = $cap*1e12
echo "capture_point_ps = $&x"
echo "early_reads = $early_reads"
echo "early_wrong = $early_bad"
echo "late_reads = $late_reads"
echo "late_unflagged = $late_bad"

* shadow sweep: the read is held early and the closing clock edge moves past it
alterparam tread=8.5n
reset
tran 2p 11n 0 10p
meas tran t_sdl when v(xs.sdl)=$vh rise=1 from=5.2n
let x = t_sdl - $clkr + 10e-9
set late = "$&x"
set hold = 1
set lost = -1
* the edge 60 ps before and 60 ps after the SDL crossing, then bisection down to 2 ps
set lo = -60e-12
set hi = 60e-12
set ahead = $lo
set k = 0
set more = 1
while $more gt 0
  let tc = $late + $ahead
  alterparam tclk = $&tc
  reset
  tran 2p 11n 0 10p
  meas tran t_sdl when v(xs.sdl)=$vh rise=1 from=5.2n
  meas tran t_clkr when v(clk_s)=$vh rise=1 from=8n
  meas tran v_sh find v(xs.sh) at=10.8n
  let d = t_clkr - t_sdl
  let one_sh = v_sh gt $vh
  if one_sh
    if d lt $hold
      set hold = "$&d"
    end
  else
    if d gt $lost
      set lost = "$&d"
    end
  end
  if $k gt 1
    if one_sh
      set hi = $ahead
    else
      set lo = $ahead
    end
  end
  let n = $k + 1
  set k = "$&n"
  if $k eq 1
    set ahead = $hi
  else
    let w = $hi - $lo
    let n = ($hi + $lo)/2
    set ahead = "$&n"
    if w lt 2e-12
      set more = 0
    end
    if $k gt 14
      set more = 0
    end
  end
end
let x = $hold*1e12
echo "shadow_close_ps = $&x"
.endc
.end
