* One full read path of the macro: clock_gen, read_decoder, bitslice 0 and the error tree, with the
* other 15 columns as their real slice_read instances and their read devices on the wordlines.
* The deck gives the clock source clksrc, the enable source rensrc, address sources rasrc0..3,
* the cell storage by .ic, and vdd. The array is on vdd and the periphery on vddp behind the macro's
* own header, so the header drop and the rail's dips at the clock edges are in every figure.

xck1 clksrc clkb vdd 0 inv wn=1u wp=2u
xck2 clkb clk vdd 0 inv wn=2u wp=4u
rren rensrc ren 500
rra0 rasrc0 raddr0 500
rra1 rasrc1 raddr1 500
rra2 rasrc2 raddr2 500
rra3 rasrc3 raddr3 500

xcg clk 0 clk_r clk_w clk_s pch_b sdl_rst rwl_en wwl_en vddp 0 clock_gen
xrdec clk_r raddr0 raddr1 raddr2 raddr3 ren rst rwl_en
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 vddp 0 read_decoder

xcol 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ 0 pch_b sdl_rst clk_s qb err0 vdd vddp 0 bitslice
cw_qb qb 0 5f

* the other columns on pch_b, sdl_rst and clk_s
xo1 lblo1a lblo1b pch_b sdl_rst clk_s qbo1 erro1 vddp 0 slice_read
xo2 lblo2a lblo2b pch_b sdl_rst clk_s qbo2 erro2 vddp 0 slice_read
xo3 lblo3a lblo3b pch_b sdl_rst clk_s qbo3 erro3 vddp 0 slice_read
xo4 lblo4a lblo4b pch_b sdl_rst clk_s qbo4 erro4 vddp 0 slice_read
xo5 lblo5a lblo5b pch_b sdl_rst clk_s qbo5 erro5 vddp 0 slice_read
xo6 lblo6a lblo6b pch_b sdl_rst clk_s qbo6 erro6 vddp 0 slice_read
xo7 lblo7a lblo7b pch_b sdl_rst clk_s qbo7 erro7 vddp 0 slice_read
xo8 lblo8a lblo8b pch_b sdl_rst clk_s qbo8 erro8 vddp 0 slice_read
xo9 lblo9a lblo9b pch_b sdl_rst clk_s qbo9 erro9 vddp 0 slice_read
xo10 lblo10a lblo10b pch_b sdl_rst clk_s qbo10 erro10 vddp 0 slice_read
xo11 lblo11a lblo11b pch_b sdl_rst clk_s qbo11 erro11 vddp 0 slice_read
xo12 lblo12a lblo12b pch_b sdl_rst clk_s qbo12 erro12 vddp 0 slice_read
xo13 lblo13a lblo13b pch_b sdl_rst clk_s qbo13 erro13 vddp 0 slice_read
xo14 lblo14a lblo14b pch_b sdl_rst clk_s qbo14 erro14 vddp 0 slice_read
xo15 lblo15a lblo15b pch_b sdl_rst clk_s qbo15 erro15 vddp 0 slice_read

* the other columns' read devices on each wordline, 15 of 0.8u as one
xrl0 0 rwl0 0 0 sg13_lv_nmos w=12u l=0.13u
xrl1 0 rwl1 0 0 sg13_lv_nmos w=12u l=0.13u
xrl2 0 rwl2 0 0 sg13_lv_nmos w=12u l=0.13u
xrl3 0 rwl3 0 0 sg13_lv_nmos w=12u l=0.13u
xrl4 0 rwl4 0 0 sg13_lv_nmos w=12u l=0.13u
xrl5 0 rwl5 0 0 sg13_lv_nmos w=12u l=0.13u
xrl6 0 rwl6 0 0 sg13_lv_nmos w=12u l=0.13u
xrl7 0 rwl7 0 0 sg13_lv_nmos w=12u l=0.13u
xrl8 0 rwl8 0 0 sg13_lv_nmos w=12u l=0.13u
xrl9 0 rwl9 0 0 sg13_lv_nmos w=12u l=0.13u
xrl10 0 rwl10 0 0 sg13_lv_nmos w=12u l=0.13u
xrl11 0 rwl11 0 0 sg13_lv_nmos w=12u l=0.13u
xrl12 0 rwl12 0 0 sg13_lv_nmos w=12u l=0.13u
xrl13 0 rwl13 0 0 sg13_lv_nmos w=12u l=0.13u
xrl14 0 rwl14 0 0 sg13_lv_nmos w=12u l=0.13u
xrl15 0 rwl15 0 0 sg13_lv_nmos w=12u l=0.13u

xet err0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clk_s rst err_b vddp 0 error_tree

* header, wake counter, clamps and output isolation with PD held low (flag is the ERR pin)
xps 0 clk vdd vddp rst
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ qb qbo1 qbo2 qbo3 qbo4 qbo5 qbo6 qbo7 qbo8 qbo9 qbo10 qbo11 qbo12 qbo13 qbo14 qbo15 err_b
+ rdata0 rdata1 rdata2 rdata3 rdata4 rdata5 rdata6 rdata7 rdata8 rdata9 rdata10 rdata11 rdata12 rdata13 rdata14 rdata15 flag 0
+ power_switch
cl_rdata0 rdata0 0 10f
cl_flag flag 0 10f

* Start awake: the wake counter's two stages counted out and the header on, as two edges after PD fell.
.ic v(vddp)={vdd} v(xps.pdb)={vdd} v(xps.gate)=0 v(xps.hold)=0 v(rst)=0
.ic v(xps.m1)={vdd} v(xps.mb1)=0 v(xps.s1)=0 v(xps.q1)={vdd}
.ic v(xps.m2)={vdd} v(xps.mb2)=0 v(xps.s2)=0 v(xps.q2)={vdd}

* estimated wire loads, as in the macro; a wordline also carries the other 15 columns' drawn segments
* (0.92 fF each, from the column's extraction)
cw_rwl0 rwl0 0 14.8f
cw_rwl1 rwl1 0 14.8f
cw_rwl2 rwl2 0 14.8f
cw_rwl3 rwl3 0 14.8f
cw_rwl4 rwl4 0 14.8f
cw_rwl5 rwl5 0 14.8f
cw_rwl6 rwl6 0 14.8f
cw_rwl7 rwl7 0 14.8f
cw_rwl8 rwl8 0 14.8f
cw_rwl9 rwl9 0 14.8f
cw_rwl10 rwl10 0 14.8f
cw_rwl11 rwl11 0 14.8f
cw_rwl12 rwl12 0 14.8f
cw_rwl13 rwl13 0 14.8f
cw_rwl14 rwl14 0 14.8f
cw_rwl15 rwl15 0 14.8f
cw_clk_s clk_s 0 16.2f
cw_pch_b pch_b 0 16.2f
cw_sdl_rst sdl_rst 0 16.2f
cw_err0 err0 0 5f
