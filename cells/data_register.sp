* Write data register, 16 lean flip-flops on the gated write clock
.subckt data_register clk_w wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 wdata7 wdata8 wdata9 wdata10 wdata11 wdata12 wdata13 wdata14 wdata15
+ wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15 vddp vss
* pin gates, so no pin reaches a transmission gate
xi0 wdata0 wdatab0 vddp vss inv wn=0.15u wp=0.3u
xi1 wdata1 wdatab1 vddp vss inv wn=0.15u wp=0.3u
xi2 wdata2 wdatab2 vddp vss inv wn=0.15u wp=0.3u
xi3 wdata3 wdatab3 vddp vss inv wn=0.15u wp=0.3u
xi4 wdata4 wdatab4 vddp vss inv wn=0.15u wp=0.3u
xi5 wdata5 wdatab5 vddp vss inv wn=0.15u wp=0.3u
xi6 wdata6 wdatab6 vddp vss inv wn=0.15u wp=0.3u
xi7 wdata7 wdatab7 vddp vss inv wn=0.15u wp=0.3u
xi8 wdata8 wdatab8 vddp vss inv wn=0.15u wp=0.3u
xi9 wdata9 wdatab9 vddp vss inv wn=0.15u wp=0.3u
xi10 wdata10 wdatab10 vddp vss inv wn=0.15u wp=0.3u
xi11 wdata11 wdatab11 vddp vss inv wn=0.15u wp=0.3u
xi12 wdata12 wdatab12 vddp vss inv wn=0.15u wp=0.3u
xi13 wdata13 wdatab13 vddp vss inv wn=0.15u wp=0.3u
xi14 wdata14 wdatab14 vddp vss inv wn=0.15u wp=0.3u
xi15 wdata15 wdatab15 vddp vss inv wn=0.15u wp=0.3u

* never cleared: the word is only used with the WEN flip-flop set
* they take the inverted pin, so qb carries the word
xff0 wdatab0 clk_w vss wdb0 wd0 vddp vss dffr
xff1 wdatab1 clk_w vss wdb1 wd1 vddp vss dffr
xff2 wdatab2 clk_w vss wdb2 wd2 vddp vss dffr
xff3 wdatab3 clk_w vss wdb3 wd3 vddp vss dffr
xff4 wdatab4 clk_w vss wdb4 wd4 vddp vss dffr
xff5 wdatab5 clk_w vss wdb5 wd5 vddp vss dffr
xff6 wdatab6 clk_w vss wdb6 wd6 vddp vss dffr
xff7 wdatab7 clk_w vss wdb7 wd7 vddp vss dffr
xff8 wdatab8 clk_w vss wdb8 wd8 vddp vss dffr
xff9 wdatab9 clk_w vss wdb9 wd9 vddp vss dffr
xff10 wdatab10 clk_w vss wdb10 wd10 vddp vss dffr
xff11 wdatab11 clk_w vss wdb11 wd11 vddp vss dffr
xff12 wdatab12 clk_w vss wdb12 wd12 vddp vss dffr
xff13 wdatab13 clk_w vss wdb13 wd13 vddp vss dffr
xff14 wdatab14 clk_w vss wdb14 wd14 vddp vss dffr
xff15 wdatab15 clk_w vss wdb15 wd15 vddp vss dffr
.ends data_register
