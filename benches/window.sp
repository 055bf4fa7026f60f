* window: reads of a stored 1 placed against the capture edge and against the shadow latch's close on one full bitslice read path
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include ../cells/bitslice.sp

* Every clock phase outlasts clock_gen's self-timed precharge and latch reset, and a read is made late
* by its row select instead: the select falls after the rising edge and comes back at a set time, so the
* wordline starts late while the precharge and latch reset stay whole. Short clock phases alone can't
* reach the close, because the delay chain must also recover in the low phase.

* calibration clock, two reads at 200 MHz, the second with its select 1.4 ns after the edge
.param t0=0.5n tr=60p half=2.5n dcal=1.4n sel=300p
vdd vdd 0 {vdd}
vclk clksrc 0 pwl(0 0 {t0} 0 {t0+tr} {vdd} {t0+half} {vdd} {t0+half+tr} 0
+ {t0+2*half} 0 {t0+2*half+tr} {vdd} {t0+3*half} {vdd} {t0+3*half+tr} 0)
* The select starts low, so the local bitlines start precharged and the first read begins at its
* own edge. A select arrives 300 ps after its edge, inside the wordline enable's low pulse.
vsel0 sel0src 0 pwl(0 0 {t0+sel} 0 {t0+sel+tr} {vdd}
+ {t0+2*half+sel} {vdd} {t0+2*half+sel+tr} 0 {t0+2*half+dcal} 0 {t0+2*half+dcal+tr} {vdd})
vsel1 sel1src 0 0
vsel8 sel8src 0 0
.include inc/read_slice.inc
.include inc/column_ic.inc

.options method=gear reltol=1e-4
.save v(clk) v(clk_s) v(rwl_en) v(sdl_rst) v(xcol.xrd.sdl) v(xcol.xrd.q) v(flag) v(vdd)

.control
set num_threads=1
set numdgt=10
* Every figure moved by 1.4 ps or less with the step halved, at tt and ss, outside the sign-off run.
set tstep = 10e-12
set t0 = 0.5e-9
set tr = 60e-12
set sel = 300e-12
set latch = xcol.xrd.sdl

* calibration, all times from the source's edges (0.5 and 5.5 ns)
tran $tstep 8.5e-9
let vh = v(vdd)[0]/2
meas tran cal_settle when v($latch)=vh rise=1 from=0.5e-9
meas tran cal_fall when v(clk_s)=vh fall=1 from=0.5e-9
meas tran cal_enable when v(rwl_en)=vh rise=1 from=0.5e-9
meas tran cal_rise when v(clk_s)=vh rise=1 from=5.5e-9
meas tran cal_late when v($latch)=vh rise=1 from=5.5e-9
let x = v(vdd)[0]
set vs = "$&x"
let x = v(vdd)[0]/2
set vh = "$&x"
* settle of a read at full speed (the first read and later ones agree within 1 ps)
let x = cal_settle - 0.5e-9
set natural = "$&x"
let x = cal_fall - 3e-9
set dfall = "$&x"
let x = cal_rise - 5.5e-9
set drise = "$&x"
* select to latch, with the select after the wordline enable
let x = cal_late - 5.5e-9 - 1.4e-9
set tsel = "$&x"
* both phases of the late cycles, 400 ps longer than the wordline enable's return
let x = cal_enable - 0.5e-9 + 400e-12
set hs = "$&x"

* Six bisection runs find the shadow latch's close on the read of cycle 0 by its select, within 64 ps
* of the slice clock's rise, judged by the flag a setup before the second rising edge after it.
* Cycle 0 of the sweep repeats these runs up to that read's flag.
let x = 2*$hs + $drise - $tsel
let lo = x - 64e-12
let hi = x + 64e-12
set lo = "$&lo"
set hi = "$&hi"
set hold = 1
set dhold = 0
set lost = 0
set pass = 0
while $pass lt 7
  if $pass lt 6
    let n = 2
    let high = vector(n)*0 + $hs
    let low = vector(n)*0 + $hs
    let delay = vector(n)*0 - 1
    let delay[0] = ($lo + $hi)/2
  else
    let n = 12
    let high = vector(n)*0 + $hs
    let low = vector(n)*0 + $hs
    let delay = vector(n)*0
    * the latest read, 12 ps before the close
    let delay[0] = $dhold - 12e-12
    * early by 300, 200, 150, 117, 112 and 50 ps, then late by 30 ps, all at full speed
    let high[1] = $natural - $dfall + 300e-12
    let high[2] = $natural - $dfall + 200e-12
    let high[3] = $natural - $dfall + 150e-12
    let high[4] = $natural - $dfall + 117e-12
    let high[5] = $natural - $dfall + 112e-12
    let high[6] = $natural - $dfall + 50e-12
    let high[7] = $natural - $dfall - 30e-12
    * halfway through the window, then 100 and 50 ps before the close
    let delay[8] = $hs + $dfall + ($hs + $drise - $dfall)/2 - $tsel
    let delay[9] = $dhold - 100e-12
    let delay[10] = $dhold - 50e-12
    * one cycle with no read to carry the last flag
    let delay[11] = -1
  end

  * Clock and select sources of the cycles, and the rising edge after them. A cycle's select comes
  * back that long after its edge, stays with the edge at 0, and stays away when negative.
  set clkpw = ( 0 0 )
  set selpw = ( 0 0 )
  set level = 0
  let r = $t0
  let j = 0
  while j lt n
    let a = r + $tr
    let b = r + high[j]
    let c = b + $tr
    set clkpw = ( $clkpw $&r 0 $&a $vs $&b $vs $&c 0 )
    let x = delay[j]
    let f = r + $sel
    let g = f + $tr
    if x gt 0
      if $level gt 0
        set selpw = ( $selpw $&f $vs $&g 0 )
      end
      let a = r + x
      let b = a + $tr
      set selpw = ( $selpw $&a 0 $&b $vs )
      set level = 1
    end
    if x eq 0
      if $level eq 0
        set selpw = ( $selpw $&f 0 $&g $vs )
        set level = 1
      end
    end
    if x lt 0
      if $level gt 0
        set selpw = ( $selpw $&f $vs $&g 0 )
        set level = 0
      end
    end
    let r = r + high[j] + low[j]
    let j = j + 1
  end
  let a = r + $tr
  set clkpw = ( $clkpw $&r 0 $&a $vs )
  let stop = r
  if $pass eq 6
    let stop = r + 300e-12
  end
  let x = delay[0]
  set d = "$&x"
  let x = $t0 + high[0] + low[0]
  set second = "$&x"
  let x = r - 100e-12
  set sample = "$&x"
  alter @vclk[pwl] = [ $clkpw ]
  alter @vsel0[pwl] = [ $selpw ]
  tran $tstep $&stop

  * A read that starts too late is cut by the next precharge and latch reset and never sets the latch;
  * it counts as a lost read.
  if $pass lt 6
    let x = $t0 + $hs
    set after = "$&x"
    meas tran bis_peak max v($latch) from=$after
    meas tran bis_flag find v(flag) at=$sample
    if bis_peak gt $vh
      meas tran bis_settle when v($latch)=$vh rise=1 from=$t0
      meas tran bis_close when v(clk_s)=$vh rise=1 from=$second
      let x = bis_close - bis_settle
    else
      let x = 1
    end
    if bis_flag gt $vh
      set lo = $d
      if x lt $hold
        set hold = "$&x"
        set dhold = $d
      end
    else
      set hi = $d
      set lost = 1
    end
  end
  let x = $pass + 1
  set pass = "$&x"
  if $pass eq 6
    if $lost eq 0
      echo "window: every bisection run was flagged, the close lies past its range"
      set pass = 8
    end
    if $hold gt 0.5
      echo "window: no bisection run was flagged, the close lies before its range"
      set pass = 8
    end
  end
end

if $pass eq 7
  let x = $hold*1e12
  echo "shadow_close_ps = $&x"
  set wr_singlescale
  set wr_vecnames
  let q = v(xcol.xrd.q)
  let sdl = v($latch)
  let shadow_close = 0*v(vdd) + $hold
  wrdata waves.txt v(clk) v(clk_s) v(sdl_rst) sdl q v(flag) v(vdd) shadow_close
end
.endc
.end
