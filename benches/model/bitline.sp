* bitline: capacitance and read current of local bitline 0 of a bitslice column, its cells and the drawn slice

* The sources sit on the column's inner bitlines, so the load is the column's own (its cells, wire and
* the slice's gates).
vdd vdd 0 {vdd}
vlbl xcol.lbl0 0 dc {vdd} ac 1
vlbl1 xcol.lbl1 0 {vdd}

* Every cell is written to 1 through its write port, row 0 selected for reading. The write bitlines are
* held by sources too, because the write driver alone can't hold them against sixteen open cells in the
* operating point.
vwwl wwl 0 {vdd}
vwd wd 0 {vdd}
vwbl xcol.wbl 0 {vdd}
vwblb xcol.wblb 0 0
vrwl rwl0 0 {vdd}

* precharge off, latch reset off, slice clock high: the evaluate phase
vpch pch_b 0 {vdd}
vrst sdl_rst 0 0
vclks clk_s 0 {vdd}

xcol wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl
+ rwl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ wd pch_b sdl_rst clk_s qb err vdd vdd 0 bitslice

.control
set num_threads=1
op
let vfull = v(vdd)
let vhalf = v(vdd)/2
let vupper = 3*v(vdd)/4
set full = $&vfull
set half = $&vhalf
set upper = $&vupper
* capacitance from the imaginary part of the bitline's admittance at 1 MHz, at full and three-quarter
* swing; nearer the merge gate's trip point its gain multiplies the gate capacitance, which the
* discharge crosses too fast to charge
ac lin 1 1meg 1meg
let c_full = abs(imag(i(vlbl)))/(2*pi*1e6)
set c_full = $&c_full
alter vlbl dc = $upper
op
ac lin 1 1meg 1meg
let c_upper = abs(imag(i(vlbl)))/(2*pi*1e6)
let bitline_ff = 1e15*($c_full + c_upper)/2
echo "bitline_ff = $&bitline_ff"
* read current less the keeper's, at full and half swing
dc vlbl 0 $full 0.005
let ifull = i(vlbl)[length(i(vlbl))-1]
meas dc ihalf find i(vlbl) at=$half
let full_ua = -1e6*ifull
let half_ua = -1e6*ihalf
let read_current_ua = (full_ua + half_ua)/2
echo "read_full_ua = $&full_ua"
echo "read_half_ua = $&half_ua"
echo "read_current_ua = $&read_current_ua"
.endc
.end
