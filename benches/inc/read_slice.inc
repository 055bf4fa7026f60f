* The read path of bitslice 0 alone: clock_gen, the row gates and drivers of rows 0, 1 and 8 as in the
* read decoder, the column, and the error tree. The other 15 columns load the shared nets as the extracted
* column does. The deck gives clksrc, sel0src, sel1src, sel8src, the cell storage by .ic, and vdd. The
* array is on vdd and the periphery on vddp behind the macro's own header.

xck1 clksrc clkb vdd 0 inv wn=1u wp=2u
xck2 clkb clk vdd 0 inv wn=2u wp=4u
rsel0 sel0src sel0 500
rsel1 sel1src sel1 500
rsel8 sel8src sel8 500

xcg clk 0 clk_r clk_w clk_s pch_b sdl_rst rwl_en wwl_en vddp 0 clock_gen
xrow0 rwl_en sel0 vddp rwlb0 vddp 0 nand3 wn=1.2u wp=0.15u
xrowe0 rwlb0 rwl_en vddp vddp sg13_lv_pmos w=0.6u l=0.13u
xdrv0 rwlb0 rwl0 vddp 0 inv wn=1.5u wp=3.0u
xrow1 rwl_en sel1 vddp rwlb1 vddp 0 nand3 wn=1.2u wp=0.15u
xrowe1 rwlb1 rwl_en vddp vddp sg13_lv_pmos w=0.6u l=0.13u
xdrv1 rwlb1 rwl1 vddp 0 inv wn=1.5u wp=3.0u
xrow8 rwl_en sel8 vddp rwlb8 vddp 0 nand3 wn=1.2u wp=0.15u
xrowe8 rwlb8 rwl_en vddp vddp sg13_lv_pmos w=0.6u l=0.13u
xdrv8 rwlb8 rwl8 vddp 0 inv wn=1.5u wp=3.0u

xcol 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ rwl0 rwl1 0 0 0 0 0 0 rwl8 0 0 0 0 0 0 0
+ 0 pch_b sdl_rst clk_s qb err0 vdd vddp 0 bitslice
cw_qb qb 0 5f

* the other 13 row gates on rwl_en, as their summed enable devices
xlen 0 rwl_en 0 0 sg13_lv_nmos w=15.6u l=0.13u
xlenp vddp rwl_en vddp vddp sg13_lv_pmos w=9.75u l=0.13u

* the other columns: read devices on rows 0, 1 and 8, precharge, reset and clock inputs
* Each net gets the summed gates of the 15 slices and a capacitor that brings the charge over a full swing
* to 15 times that of one extracted column at ss and -40 C (clk_s 14.4 fF, pch_b 4.4 fF, sdl_rst 1.9 fF,
* a wordline 2.4 fF with its cell holding 1). Most of clk_s's is the slice's own wiring and its coupling to
* ckb, which switches the other way.
xlr0 0 rwl0 0 0 sg13_lv_nmos w=12u l=0.13u
xlr1 0 rwl1 0 0 sg13_lv_nmos w=12u l=0.13u
xlr8 0 rwl8 0 0 sg13_lv_nmos w=12u l=0.13u
xlpch vddp pch_b vddp vddp sg13_lv_pmos w=43.5u l=0.13u
cl_pch pch_b 0 10.3f
xlrst 0 sdl_rst 0 0 sg13_lv_nmos w=15u l=0.13u
cl_rst sdl_rst 0 4.6f
xlckn 0 clk_s 0 0 sg13_lv_nmos w=19.5u l=0.13u
xlckp vddp clk_s vddp vddp sg13_lv_pmos w=23.85u l=0.13u
cl_ck clk_s 0 153f

xet err0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clk_s rst err_b vddp 0 error_tree

* header, wake counter, clamps and output isolation with PD held low (flag is the ERR pin)
* The other columns' outputs sit at 0 on the isolation gates.
xps 0 clk vdd vddp rst
+ rwl0 rwl1 0 0 0 0 0 0 rwl8 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ qb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 err_b
+ rdata0 rdata1 rdata2 rdata3 rdata4 rdata5 rdata6 rdata7 rdata8 rdata9 rdata10 rdata11 rdata12 rdata13 rdata14 rdata15 flag 0
+ power_switch
cl_rdata0 rdata0 0 10f
cl_flag flag 0 10f

* Start awake: the wake counter's two stages counted out and the header on, as two edges after PD fell.
.ic v(vddp)={vdd} v(xps.pdb)={vdd} v(xps.gate)=0 v(xps.hold)=0 v(rst)=0
.ic v(xps.m1)={vdd} v(xps.mb1)=0 v(xps.s1)=0 v(xps.q1)={vdd}
.ic v(xps.m2)={vdd} v(xps.mb2)=0 v(xps.s2)=0 v(xps.q2)={vdd}

* estimated wire loads, as in the macro, and on each wordline the rest of the other columns' charge
cw_rwl0 rwl0 0 18.1f
cw_rwl1 rwl1 0 18.1f
cw_rwl8 rwl8 0 18.1f
cw_clk_s clk_s 0 16.2f
cw_pch_b pch_b 0 16.2f
cw_sdl_rst sdl_rst 0 16.2f
cw_err0 err0 0 5f
