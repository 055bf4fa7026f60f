* Read address and enable registers with the read row decoder
.subckt read_decoder clk_r raddr0 raddr1 raddr2 raddr3 ren rst rwl_en
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 vddp vss

* pin gates
* Every pin lands on a gate, so a pin held high in power-down cannot feed the collapsed vddp through
* a junction of the flip-flop's input transmission gate. Minimum size, one flip-flop input each.
xi0 raddr0 raddrb0 vddp vss inv wn=0.15u wp=0.3u
xi1 raddr1 raddrb1 vddp vss inv wn=0.15u wp=0.3u
xi2 raddr2 raddrb2 vddp vss inv wn=0.15u wp=0.3u
xi3 raddr3 raddrb3 vddp vss inv wn=0.15u wp=0.3u
* REN keeps its sense through two stages, because its register clears to 0
xien ren renb vddp vss inv wn=0.15u wp=0.3u
xien2 renb reni vddp vss inv wn=0.15u wp=0.3u

* input registers; the address ones take the inverted pin, so q is the complement
* REN is cleared through the wake delay
xa0 raddrb0 clk_r vss abq0 aq0 vddp vss dffr
xa1 raddrb1 clk_r vss abq1 aq1 vddp vss dffr
xa2 raddrb2 clk_r vss abq2 aq2 vddp vss dffr
xa3 raddrb3 clk_r vss abq3 aq3 vddp vss dffr

* address buffers
* The predecode is driven from the flip-flop's slave node through two inverters. Its own output NOR rose
* 110 ps after that node at tt under the predecode load, which left rwl_en 95 ps after the predecode at ff,
* under the 100 ps that the precharge pulse keeps.
xab0 aq0 ab0 vddp vss inv wn=0.4u wp=0.8u
xab1 aq1 ab1 vddp vss inv wn=0.4u wp=0.8u
xab2 aq2 ab2 vddp vss inv wn=0.4u wp=0.8u
xab3 aq3 ab3 vddp vss inv wn=0.4u wp=0.8u
* two nand inputs each and wire, about 6 fF
xaa0 ab0 a0 vddp vss inv wn=0.6u wp=1.2u
xaa1 ab1 a1 vddp vss inv wn=0.6u wp=1.2u
xaa2 ab2 a2 vddp vss inv wn=0.6u wp=1.2u
xaa3 ab3 a3 vddp vss inv wn=0.6u wp=1.2u
xen reni clk_r rst en enb vddp vss dffr

* each RWL drives 16 read devices of 0.8u and 15 fF of drawn wire, ~30 fF; a wide P for the rising edge that times the read
* Predecode inverters 0.9/1.2u for four row gates of 1.35u each, N-heavy because the old row's predecode
* must fall 100 ps before rwl_en rises (107 ps at ff on the read path, 0.6u N gave 99 ps). Row gates with 1.2u N, because wlb falls
* through three in series into the 4.5u driver; at 0.6u (and a 2.0u driver P) rwl_en to rwl took 145 ps
* at tt, against about 120 ps now.
* The old row must be off early in the precharge pulse, because the latch reset only acts once GBL is high
* again. With a 0.5u enable P and a 0.75u driver N the old wordline fell so late at fs that GBL rose 104 ps
* before the reset ended and the latch stayed set (checkerboard at fs: rows read as all ones). A 0.75u
* enable P and a 1.5u driver N give 127 ps there; it failed below about 108 ps.
xdec a0 ab0 a1 ab1 a2 ab2 a3 ab3 en rwl_en
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 vddp vss decode4x16 wn=1.5u wp=3.0u
+ gn=1.2u gp=0.15u ge=0.6u pn=0.9u pp=1.2u
.ends read_decoder
