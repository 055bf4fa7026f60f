* rf16x16: 16-entry by 16-bit 1W1R 8T register file with in-situ timing error detection
.subckt rf16x16 clk raddr0 raddr1 raddr2 raddr3 ren waddr0 waddr1 waddr2 waddr3 wen
+ wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 wdata7 wdata8 wdata9 wdata10 wdata11 wdata12 wdata13 wdata14 wdata15
+ pd rdata0 rdata1 rdata2 rdata3 rdata4 rdata5 rdata6 rdata7 rdata8 rdata9 rdata10 rdata11 rdata12 rdata13 rdata14 rdata15 err vdd vss

xcg clk wen clk_r clk_w clk_s pch_b sdl_rst rwl_en wwl_en vddp vss clock_gen
xrdec clk_r raddr0 raddr1 raddr2 raddr3 ren rst rwl_en
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 vddp vss read_decoder
xwdec clk_r clk_w waddr0 waddr1 waddr2 waddr3 wen rst wwl_en
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 vddp vss write_decoder
xdr clk_w wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 wdata7 wdata8 wdata9 wdata10 wdata11 wdata12 wdata13 wdata14 wdata15
+ wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15 vddp vss data_register
xet err0 err1 err2 err3 err4 err5 err6 err7 err8 err9 err10 err11 err12 err13 err14 err15 clk_s rst err_b vddp vss error_tree
xps pd clk vdd vddp rst
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rdq_b0 rdq_b1 rdq_b2 rdq_b3 rdq_b4 rdq_b5 rdq_b6 rdq_b7 rdq_b8 rdq_b9 rdq_b10 rdq_b11 rdq_b12 rdq_b13 rdq_b14 rdq_b15 err_b
+ rdata0 rdata1 rdata2 rdata3 rdata4 rdata5 rdata6 rdata7 rdata8 rdata9 rdata10 rdata11 rdata12 rdata13 rdata14 rdata15 err vss power_switch

* columns
xb0 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wd0 pch_b sdl_rst clk_s rdq_b0 err0 vdd vddp vss bitslice
xb1 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wd1 pch_b sdl_rst clk_s rdq_b1 err1 vdd vddp vss bitslice
xb2 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wd2 pch_b sdl_rst clk_s rdq_b2 err2 vdd vddp vss bitslice
xb3 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wd3 pch_b sdl_rst clk_s rdq_b3 err3 vdd vddp vss bitslice
xb4 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wd4 pch_b sdl_rst clk_s rdq_b4 err4 vdd vddp vss bitslice
xb5 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wd5 pch_b sdl_rst clk_s rdq_b5 err5 vdd vddp vss bitslice
xb6 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wd6 pch_b sdl_rst clk_s rdq_b6 err6 vdd vddp vss bitslice
xb7 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wd7 pch_b sdl_rst clk_s rdq_b7 err7 vdd vddp vss bitslice
xb8 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wd8 pch_b sdl_rst clk_s rdq_b8 err8 vdd vddp vss bitslice
xb9 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wd9 pch_b sdl_rst clk_s rdq_b9 err9 vdd vddp vss bitslice
xb10 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wd10 pch_b sdl_rst clk_s rdq_b10 err10 vdd vddp vss bitslice
xb11 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wd11 pch_b sdl_rst clk_s rdq_b11 err11 vdd vddp vss bitslice
xb12 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wd12 pch_b sdl_rst clk_s rdq_b12 err12 vdd vddp vss bitslice
xb13 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wd13 pch_b sdl_rst clk_s rdq_b13 err13 vdd vddp vss bitslice
xb14 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wd14 pch_b sdl_rst clk_s rdq_b14 err14 vdd vddp vss bitslice
xb15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wd15 pch_b sdl_rst clk_s rdq_b15 err15 vdd vddp vss bitslice

* estimated wire loads at 0.2 fF/um: wordlines from the decoders to the first column, about 5 um (the drawn
* columns carry their own 0.9 to 1.2 fF of each wordline), slice-wide controls across the array plus 20 um
* from clock_gen, per-bit outputs ~25 um
cw_rwl0 rwl0 vss 1f
cw_wwl0 wwl0 vss 1f
cw_rwl1 rwl1 vss 1f
cw_wwl1 wwl1 vss 1f
cw_rwl2 rwl2 vss 1f
cw_wwl2 wwl2 vss 1f
cw_rwl3 rwl3 vss 1f
cw_wwl3 wwl3 vss 1f
cw_rwl4 rwl4 vss 1f
cw_wwl4 wwl4 vss 1f
cw_rwl5 rwl5 vss 1f
cw_wwl5 wwl5 vss 1f
cw_rwl6 rwl6 vss 1f
cw_wwl6 wwl6 vss 1f
cw_rwl7 rwl7 vss 1f
cw_wwl7 wwl7 vss 1f
cw_rwl8 rwl8 vss 1f
cw_wwl8 wwl8 vss 1f
cw_rwl9 rwl9 vss 1f
cw_wwl9 wwl9 vss 1f
cw_rwl10 rwl10 vss 1f
cw_wwl10 wwl10 vss 1f
cw_rwl11 rwl11 vss 1f
cw_wwl11 wwl11 vss 1f
cw_rwl12 rwl12 vss 1f
cw_wwl12 wwl12 vss 1f
cw_rwl13 rwl13 vss 1f
cw_wwl13 wwl13 vss 1f
cw_rwl14 rwl14 vss 1f
cw_wwl14 wwl14 vss 1f
cw_rwl15 rwl15 vss 1f
cw_wwl15 wwl15 vss 1f
cw_clk_s clk_s vss 16.2f
cw_pch_b pch_b vss 16.2f
cw_sdl_rst sdl_rst vss 16.2f
cw_err0 err0 vss 5f
cw_rdq0 rdq_b0 vss 5f
cw_err1 err1 vss 5f
cw_rdq1 rdq_b1 vss 5f
cw_err2 err2 vss 5f
cw_rdq2 rdq_b2 vss 5f
cw_err3 err3 vss 5f
cw_rdq3 rdq_b3 vss 5f
cw_err4 err4 vss 5f
cw_rdq4 rdq_b4 vss 5f
cw_err5 err5 vss 5f
cw_rdq5 rdq_b5 vss 5f
cw_err6 err6 vss 5f
cw_rdq6 rdq_b6 vss 5f
cw_err7 err7 vss 5f
cw_rdq7 rdq_b7 vss 5f
cw_err8 err8 vss 5f
cw_rdq8 rdq_b8 vss 5f
cw_err9 err9 vss 5f
cw_rdq9 rdq_b9 vss 5f
cw_err10 err10 vss 5f
cw_rdq10 rdq_b10 vss 5f
cw_err11 err11 vss 5f
cw_rdq11 rdq_b11 vss 5f
cw_err12 err12 vss 5f
cw_rdq12 rdq_b12 vss 5f
cw_err13 err13 vss 5f
cw_rdq13 rdq_b13 vss 5f
cw_err14 err14 vss 5f
cw_rdq14 rdq_b14 vss 5f
cw_err15 err15 vss 5f
cw_rdq15 rdq_b15 vss 5f
.ends rf16x16
