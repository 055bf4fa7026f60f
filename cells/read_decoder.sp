* Read address and enable registers with the read row decoder
.subckt read_decoder clk_r raddr0 raddr1 raddr2 raddr3 ren rst rwl_en
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 vddp vss

* input registers; REN is cleared through the wake delay
xa0 raddr0 clk_r vss a0 ab0 vddp vss dffr
xa1 raddr1 clk_r vss a1 ab1 vddp vss dffr
xa2 raddr2 clk_r vss a2 ab2 vddp vss dffr
xa3 raddr3 clk_r vss a3 ab3 vddp vss dffr
xen ren clk_r rst en enb vddp vss dffr

* each RWL drives 16 read devices of 0.4u and ~8 fF of wire, ~20 fF; a wide P for the rising edge that times the read
xdec a0 ab0 a1 ab1 a2 ab2 a3 ab3 en rwl_en
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 vddp vss decode4x16 wn=0.5u wp=2.0u
.ends read_decoder
