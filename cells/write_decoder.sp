* Write address and enable registers with the write row decoder
.subckt write_decoder clk_r clk_w waddr0 waddr1 waddr2 waddr3 wen rst wwl_en
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 vddp vss

* pin gates, as in the read decoder
xi0 waddr0 waddrb0 vddp vss inv wn=0.15u wp=0.3u
xi1 waddr1 waddrb1 vddp vss inv wn=0.15u wp=0.3u
xi2 waddr2 waddrb2 vddp vss inv wn=0.15u wp=0.3u
xi3 waddr3 waddrb3 vddp vss inv wn=0.15u wp=0.3u
xien wen wenb vddp vss inv wn=0.15u wp=0.3u
xien2 wenb weni vddp vss inv wn=0.15u wp=0.3u

* address registers on the gated write clock, WEN on the free clock
xa0 waddrb0 clk_w vss ab0 a0 vddp vss dffr
xa1 waddrb1 clk_w vss ab1 a1 vddp vss dffr
xa2 waddrb2 clk_w vss ab2 a2 vddp vss dffr
xa3 waddrb3 clk_w vss ab3 a3 vddp vss dffr
xen weni clk_r rst en enb vddp vss dffr

* each WWL drives 32 access devices of 0.3u and ~12 fF of wire
xdec a0 ab0 a1 ab1 a2 ab2 a3 ab3 en wwl_en
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 vddp vss decode4x16 wn=0.6u wp=1.2u
.ends write_decoder
