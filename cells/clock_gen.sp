* Read and write clock generator of rf16x16
.subckt clock_gen clk wen clk_r clk_w clk_s pch_b sdl_rst rwl_en wwl_en vddp vss

* clock buffers
* clk_s and clk_r come off the same first stage so the slice and address flip-flops see the same edge
xckb clk ckb vddp vss inv wn=2.0u wp=4.0u
* about 260 fF: 16 slice clock pins of 15 fF each on the drawn slice, extracted, and wire
* (sized for the 62 fF of the schematic slice; the clock_gen bench carries the drawn load)
xclks ckb clk_s vddp vss inv wn=4.0u wp=8.0u
* six dffr clock pins and 8 fF
xclkr ckb clk_r vddp vss inv wn=1.5u wp=3.0u

* control clock
* own first stage, so the heavy clk_s buffer does not delay the falling edge of pch_b
xckc clk ckc vddp vss inv wn=1.2u wp=2.4u
* drives the 5u pch_b pull-down, the chain and the two write gates
xck ckc ck vddp vss inv wn=2.0u wp=4.0u

* delay chain
* Built from the gate types of the read decoder (inv, nand2, nand3 with spare inputs tied high)
* so tp follows the decoder over process, supply and temperature. Minimum widths set the delay.
* wider than the rest of the chain: it also drives the reset NOR and the wen latch
xd1 ck d1 vddp vss inv wn=0.6u wp=1.2u
xd2 d1 d2 vddp vss inv wn=0.3u wp=0.6u
xd3 d2 vddp d3 vddp vss nand2 wn=0.3u wp=0.3u
xd4 d3 d4 vddp vss inv wn=0.3u wp=0.6u
* tap for the end of the precharge pulse
xd5 d4 d5 vddp vss inv wn=0.3u wp=0.6u
* wider tail so rwl_en rises about 50 ps after pch_b
xd6 d5 d6 vddp vss inv wn=0.6u wp=1.2u
* The last stage sets the 100 ps between the old row's predecode falling and rwl_en at ff (104 ps in the
* clock_gen bench, 107 ps on the read path); at 1.0u it left 86 ps once the predecode wire was counted.
xd7 d6 d7 vddp vss inv wn=0.6u wp=1.2u

* estimated wire loads
cwck ck vss 2f
cwckb ckb vss 2f

* precharge pulse, low from ck rising to d5 falling
* The row gates hold the enable, so the pulse only has to outlast the predecode (plus 100 ps)
* and the bitline precharge, not the whole decoder.
* 48 precharge gates and wire, about 80 fF on the drawn slice. The wide pull-down starts the pulse early,
* which lengthens tp without delaying the evaluate phase.
xpch ck d5 pch_b vddp vss nand2 wn=5.0u wp=3.0u

* read wordline enable
* Straight from the clk pin so rwl_en falls ahead of pch_b and of the address change.
* 16 row gate inputs of 1.95u and wire, about 65 fF; the wide P gives the sharp rise that starts every read
xrwl clk d7 rwl_en vddp vss nand2 wn=3.0u wp=5.0u

* latch reset pulse, high from d1 falling to d6 rising
* It ends a stage before rwl_en rises at every corner (hence the wide N), and its wide P gives it a sharp
* rise, which the latch needs at cold ss with mismatch. It starts about 100 ps after clk_s
* has closed the shadow latches. The NOR drives the 16 reset gates of 1.0u and wire, about 34 fF.
xsdl d1 d6 sdl_rst vddp vss nor2 wn=1.2u wp=3.2u

* write wordline enable, high from d8 rising to clk falling
* One more stage than rwl_en, because the write address registers sit on the later gated clock.
xd8 d7 d8 vddp vss inv wn=0.3u wp=0.6u
xwwla ck d8 wwl_enb vddp vss nand2 wn=0.6u wp=0.6u
* 16 nand3 inputs and wire, about 50 fF
xwwl wwl_enb wwl_en vddp vss inv wn=1.2u wp=2.4u

* write enable latch, open while clk is low
* The latch is clocked from d1 and d2, which move after ck. It therefore opens only after the
* gating nand has seen clk fall, and a wen change near the falling edge cannot glitch clk_w.
* The pin lands on a gate, so WEN held high in power-down cannot feed the collapsed vddp, and the
* latch stores its complement.
xwin wen wenb vddp vss inv wn=0.15u wp=0.3u
xtgn wenb d1 enb vss sg13_lv_nmos w=0.3u l=0.13u
xtgp wenb d2 enb vddp sg13_lv_pmos w=0.3u l=0.13u
xenb enb en vddp vss inv wn=0.2u wp=0.3u
* clocked feedback, minimum size
xfbp1 fbp en vddp vddp sg13_lv_pmos w=0.15u l=0.13u
xfbp2 enb d1 fbp vddp sg13_lv_pmos w=0.15u l=0.13u
xfbn2 enb d2 fbn vss sg13_lv_nmos w=0.15u l=0.13u
xfbn1 fbn en vss vss sg13_lv_nmos w=0.15u l=0.13u

* gated write clock
xcwa ck en clk_wb vddp vss nand2 wn=1.2u wp=1.2u
* 20 dffr clock pins and 12 fF, about 52 fF
xcw clk_wb clk_w vddp vss inv wn=2.4u wp=4.8u
.ends clock_gen
