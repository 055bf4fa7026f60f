* One full read path of the macro: clock_gen, read_decoder, bitslice 0 and the error tree, with the
* other 15 columns as their real slice_read instances and their read devices on the wordlines.
* The deck gives the clock source clksrc, the enable source rensrc, address sources rasrc0..3,
* the cell storage by .ic, and vdd. The periphery rail is the supply here (no header).

xck1 clksrc clkb vdd 0 inv wn=1u wp=2u
xck2 clkb clk vdd 0 inv wn=2u wp=4u
rren rensrc ren 500
rra0 rasrc0 raddr0 500
rra1 rasrc1 raddr1 500
rra2 rasrc2 raddr2 500
rra3 rasrc3 raddr3 500

xcg clk 0 clk_r clk_w clk_s pch_b sdl_rst rwl_en wwl_en vdd 0 clock_gen
xrdec clk_r raddr0 raddr1 raddr2 raddr3 ren 0 rwl_en
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 vdd 0 read_decoder

xcol 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ 0 pch_b sdl_rst clk_s qb err0 vdd vdd 0 bitslice
xnext qb 0 qnext vdd 0 nor2
cw_qb qb 0 5f

* the other columns on pch_b, sdl_rst and clk_s
xo1 lblo1a lblo1b pch_b sdl_rst clk_s qbo1 erro1 vdd 0 slice_read
xo2 lblo2a lblo2b pch_b sdl_rst clk_s qbo2 erro2 vdd 0 slice_read
xo3 lblo3a lblo3b pch_b sdl_rst clk_s qbo3 erro3 vdd 0 slice_read
xo4 lblo4a lblo4b pch_b sdl_rst clk_s qbo4 erro4 vdd 0 slice_read
xo5 lblo5a lblo5b pch_b sdl_rst clk_s qbo5 erro5 vdd 0 slice_read
xo6 lblo6a lblo6b pch_b sdl_rst clk_s qbo6 erro6 vdd 0 slice_read
xo7 lblo7a lblo7b pch_b sdl_rst clk_s qbo7 erro7 vdd 0 slice_read
xo8 lblo8a lblo8b pch_b sdl_rst clk_s qbo8 erro8 vdd 0 slice_read
xo9 lblo9a lblo9b pch_b sdl_rst clk_s qbo9 erro9 vdd 0 slice_read
xo10 lblo10a lblo10b pch_b sdl_rst clk_s qbo10 erro10 vdd 0 slice_read
xo11 lblo11a lblo11b pch_b sdl_rst clk_s qbo11 erro11 vdd 0 slice_read
xo12 lblo12a lblo12b pch_b sdl_rst clk_s qbo12 erro12 vdd 0 slice_read
xo13 lblo13a lblo13b pch_b sdl_rst clk_s qbo13 erro13 vdd 0 slice_read
xo14 lblo14a lblo14b pch_b sdl_rst clk_s qbo14 erro14 vdd 0 slice_read
xo15 lblo15a lblo15b pch_b sdl_rst clk_s qbo15 erro15 vdd 0 slice_read

* the other columns' read devices on each wordline, 15 of 0.4u as one
xrl0 0 rwl0 0 0 sg13_lv_nmos w=6u l=0.13u
xrl1 0 rwl1 0 0 sg13_lv_nmos w=6u l=0.13u
xrl2 0 rwl2 0 0 sg13_lv_nmos w=6u l=0.13u
xrl3 0 rwl3 0 0 sg13_lv_nmos w=6u l=0.13u
xrl4 0 rwl4 0 0 sg13_lv_nmos w=6u l=0.13u
xrl5 0 rwl5 0 0 sg13_lv_nmos w=6u l=0.13u
xrl6 0 rwl6 0 0 sg13_lv_nmos w=6u l=0.13u
xrl7 0 rwl7 0 0 sg13_lv_nmos w=6u l=0.13u
xrl8 0 rwl8 0 0 sg13_lv_nmos w=6u l=0.13u
xrl9 0 rwl9 0 0 sg13_lv_nmos w=6u l=0.13u
xrl10 0 rwl10 0 0 sg13_lv_nmos w=6u l=0.13u
xrl11 0 rwl11 0 0 sg13_lv_nmos w=6u l=0.13u
xrl12 0 rwl12 0 0 sg13_lv_nmos w=6u l=0.13u
xrl13 0 rwl13 0 0 sg13_lv_nmos w=6u l=0.13u
xrl14 0 rwl14 0 0 sg13_lv_nmos w=6u l=0.13u
xrl15 0 rwl15 0 0 sg13_lv_nmos w=6u l=0.13u

xet err0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clk_s 0 err_b vdd 0 error_tree
xflag err_b flag vdd 0 inv
cl_flag flag 0 10f

* estimated wire loads, as in the macro
cw_rwl0 rwl0 0 12.2f
cw_rwl1 rwl1 0 12.2f
cw_rwl2 rwl2 0 12.2f
cw_rwl3 rwl3 0 12.2f
cw_rwl4 rwl4 0 12.2f
cw_rwl5 rwl5 0 12.2f
cw_rwl6 rwl6 0 12.2f
cw_rwl7 rwl7 0 12.2f
cw_rwl8 rwl8 0 12.2f
cw_rwl9 rwl9 0 12.2f
cw_rwl10 rwl10 0 12.2f
cw_rwl11 rwl11 0 12.2f
cw_rwl12 rwl12 0 12.2f
cw_rwl13 rwl13 0 12.2f
cw_rwl14 rwl14 0 12.2f
cw_rwl15 rwl15 0 12.2f
cw_clk_s clk_s 0 16.2f
cw_pch_b pch_b 0 16.2f
cw_sdl_rst sdl_rst 0 16.2f
cw_err0 err0 0 5f
