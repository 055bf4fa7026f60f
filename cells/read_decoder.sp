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
xa0 raddrb0 clk_r vss ab0 a0 vddp vss dffr
xa1 raddrb1 clk_r vss ab1 a1 vddp vss dffr
xa2 raddrb2 clk_r vss ab2 a2 vddp vss dffr
xa3 raddrb3 clk_r vss ab3 a3 vddp vss dffr
xen reni clk_r rst en enb vddp vss dffr

* each RWL drives 16 read devices of 0.4u and ~12 fF of wire, ~25 fF; a wide P for the rising edge that times the read
xdec a0 ab0 a1 ab1 a2 ab2 a3 ab3 en rwl_en
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 vddp vss decode4x16 wn=0.5u wp=2.0u
.ends read_decoder
