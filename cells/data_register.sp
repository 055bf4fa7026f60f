* Write data register, 16 lean flip-flops on the gated write clock
.subckt data_register clk_w wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 wdata7 wdata8 wdata9 wdata10 wdata11 wdata12 wdata13 wdata14 wdata15
+ wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15 vddp vss
* never cleared: the word is only used with the WEN flip-flop set
xff0 wdata0 clk_w vss wd0 wdb0 vddp vss dffr
xff1 wdata1 clk_w vss wd1 wdb1 vddp vss dffr
xff2 wdata2 clk_w vss wd2 wdb2 vddp vss dffr
xff3 wdata3 clk_w vss wd3 wdb3 vddp vss dffr
xff4 wdata4 clk_w vss wd4 wdb4 vddp vss dffr
xff5 wdata5 clk_w vss wd5 wdb5 vddp vss dffr
xff6 wdata6 clk_w vss wd6 wdb6 vddp vss dffr
xff7 wdata7 clk_w vss wd7 wdb7 vddp vss dffr
xff8 wdata8 clk_w vss wd8 wdb8 vddp vss dffr
xff9 wdata9 clk_w vss wd9 wdb9 vddp vss dffr
xff10 wdata10 clk_w vss wd10 wdb10 vddp vss dffr
xff11 wdata11 clk_w vss wd11 wdb11 vddp vss dffr
xff12 wdata12 clk_w vss wd12 wdb12 vddp vss dffr
xff13 wdata13 clk_w vss wd13 wdb13 vddp vss dffr
xff14 wdata14 clk_w vss wd14 wdb14 vddp vss dffr
xff15 wdata15 clk_w vss wd15 wdb15 vddp vss dffr
.ends data_register
