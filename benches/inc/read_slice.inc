* The read path of bitslice 0 alone: clock_gen, the row gates and drivers of rows 0 and 8 as in the
* read decoder, the column, and the error tree. The other 15 columns are their input devices on the
* shared nets, each group drawn as one device of the summed width. The deck gives clksrc, sel0src,
* sel8src, the cell storage by .ic, and vdd.

xck1 clksrc clkb vdd 0 inv wn=1u wp=2u
xck2 clkb clk vdd 0 inv wn=2u wp=4u
rsel0 sel0src sel0 500
rsel8 sel8src sel8 500

xcg clk 0 clk_r clk_w clk_s pch_b sdl_rst rwl_en wwl_en vdd 0 clock_gen
xrow0 rwl_en sel0 vdd rwlb0 vdd 0 nand3
xdrv0 rwlb0 rwl0 vdd 0 inv wn=0.5u wp=2.0u
xrow8 rwl_en sel8 vdd rwlb8 vdd 0 nand3
xdrv8 rwlb8 rwl8 vdd 0 inv wn=0.5u wp=2.0u

xcol 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ rwl0 0 0 0 0 0 0 0 rwl8 0 0 0 0 0 0 0
+ 0 pch_b sdl_rst clk_s qb err0 vdd vdd 0 bitslice
xnext qb 0 qnext vdd 0 nor2
cw_qb qb 0 5f

* the other columns: read devices on rows 0 and 8, precharge, reset and clock inputs
xlr0 0 rwl0 0 0 sg13_lv_nmos w=6u l=0.13u
xlr8 0 rwl8 0 0 sg13_lv_nmos w=6u l=0.13u
xlpch vdd pch_b vdd vdd sg13_lv_pmos w=33u l=0.13u
xlrst 0 sdl_rst 0 0 sg13_lv_nmos w=10.5u l=0.13u
xlckn 0 clk_s 0 0 sg13_lv_nmos w=14.25u l=0.13u
xlckp vdd clk_s vdd vdd sg13_lv_pmos w=11.25u l=0.13u
cl_ck clk_s 0 30f

xet err0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clk_s 0 err_b vdd 0 error_tree
xflag err_b flag vdd 0 inv
cl_flag flag 0 10f

* estimated wire loads, as in the macro
cw_rwl0 rwl0 0 12.2f
cw_rwl8 rwl8 0 12.2f
cw_clk_s clk_s 0 16.2f
cw_pch_b pch_b 0 16.2f
cw_sdl_rst sdl_rst 0 16.2f
cw_err0 err0 0 5f
