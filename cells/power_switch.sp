* Periphery header, wake counter, wordline clamps and output isolation
.subckt power_switch pd clk vdd vddp rst
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rdq_b0 rdq_b1 rdq_b2 rdq_b3 rdq_b4 rdq_b5 rdq_b6 rdq_b7 rdq_b8 rdq_b9 rdq_b10 rdq_b11 rdq_b12 rdq_b13 rdq_b14 rdq_b15 err_b
+ rdata0 rdata1 rdata2 rdata3 rdata4 rdata5 rdata6 rdata7 rdata8 rdata9 rdata10 rdata11 rdata12 rdata13 rdata14 rdata15 err vss

* header
* 150u gives about 9 mV of average drop at ss with 0.5 mA of periphery current
xhdr vddp gate vdd vdd sg13_lv_pmos w=150u l=0.13u ng=15
xpdb pd pdb vdd vss inv wn=0.3u wp=0.6u
* The weak 0.3u pull-down turns the header on over about 2 ns, which keeps the
* inrush from vdd near 5 mA at ss and 9 mA at tt. The ramp still ends well before hold falls.
xgate pdb gate vdd vss inv wn=0.3u wp=2u
* estimated wire load
cgate gate vss 20f

* vddp decoupling
* 800 um2 of gate oxide in four devices, sized for the clock-edge dips
* the 2u length keeps the channel resistance small at the edges
xdec0 vss vddp vss vss sg13_lv_nmos w=100u l=2u ng=10
xdec1 vss vddp vss vss sg13_lv_nmos w=100u l=2u ng=10
xdec2 vss vddp vss vss sg13_lv_nmos w=100u l=2u ng=10
xdec3 vss vddp vss vss sg13_lv_nmos w=100u l=2u ng=10

* wake counter clock
* The counter clock is parked high while pd is high, so a running clk costs no power in
* power-down and the open slaves follow the cleared masters.
xckgate clk pd ckb vdd vss nor2 wn=0.3u wp=1.0u
xck ckb ck vdd vss inv wn=0.3u wp=0.6u

* wake stage 1
* The master clears through a NAND with pdb, so it stores a 0 whatever the clock phase
* is when pd falls and the count always starts from the next rising edge.
* transmission gates and NAND minimum, keepers minimum and long so the gates win
xmi1n vdd ckb m1 vss sg13_lv_nmos w=0.2u l=0.13u
xmi1p vdd ck m1 vdd sg13_lv_pmos w=0.3u l=0.13u
xmn1 m1 pdb mb1 vdd vss nand2 wn=0.3u wp=0.3u
xmk1a mkp1 mb1 vdd vdd sg13_lv_pmos w=0.15u l=0.2u
xmk1b m1 ckb mkp1 vdd sg13_lv_pmos w=0.15u l=0.13u
xmk1c m1 ck mkn1 vss sg13_lv_nmos w=0.15u l=0.13u
xmk1d mkn1 mb1 vss vss sg13_lv_nmos w=0.15u l=0.2u
xsi1n mb1 ck s1 vss sg13_lv_nmos w=0.2u l=0.13u
xsi1p mb1 ckb s1 vdd sg13_lv_pmos w=0.3u l=0.13u
xq1 s1 q1 vdd vss inv wn=0.3u wp=0.6u
xsk1a skp1 q1 vdd vdd sg13_lv_pmos w=0.15u l=0.2u
xsk1b s1 ck skp1 vdd sg13_lv_pmos w=0.15u l=0.13u
xsk1c s1 ckb skn1 vss sg13_lv_nmos w=0.15u l=0.13u
xsk1d skn1 q1 vss vss sg13_lv_nmos w=0.15u l=0.2u

* wake stage 2
xmi2n q1 ckb m2 vss sg13_lv_nmos w=0.2u l=0.13u
xmi2p q1 ck m2 vdd sg13_lv_pmos w=0.3u l=0.13u
xmn2 m2 pdb mb2 vdd vss nand2 wn=0.3u wp=0.3u
xmk2a mkp2 mb2 vdd vdd sg13_lv_pmos w=0.15u l=0.2u
xmk2b m2 ckb mkp2 vdd sg13_lv_pmos w=0.15u l=0.13u
xmk2c m2 ck mkn2 vss sg13_lv_nmos w=0.15u l=0.13u
xmk2d mkn2 mb2 vss vss sg13_lv_nmos w=0.15u l=0.2u
xsi2n mb2 ck s2 vss sg13_lv_nmos w=0.2u l=0.13u
xsi2p mb2 ckb s2 vdd sg13_lv_pmos w=0.3u l=0.13u
xq2 s2 q2 vdd vss inv wn=0.3u wp=0.6u
xsk2a skp2 q2 vdd vdd sg13_lv_pmos w=0.15u l=0.2u
xsk2b s2 ck skp2 vdd sg13_lv_pmos w=0.15u l=0.13u
xsk2c s2 ckb skn2 vss sg13_lv_nmos w=0.15u l=0.13u
xsk2d skn2 q2 vss vss sg13_lv_nmos w=0.15u l=0.2u

* hold and rst
* hold carries 32 clamp gates and 17 NOR inputs, about 100 fF with its wire
xhold q2 hold vdd vss inv wn=1u wp=2u
* rst only reaches three flip-flop clear pins
xrst q2 rst vdd vss inv wn=0.5u wp=1u
* estimated wire loads, hold along both wordline driver columns and the output row
chold hold vss 30f
crst rst vss 10f

* wordline clamps
* 1u keeps a line under 60 mV against a minimum driver PMOS on a live vddp
xcr0 rwl0 hold vss vss sg13_lv_nmos w=1u l=0.13u
xcr1 rwl1 hold vss vss sg13_lv_nmos w=1u l=0.13u
xcr2 rwl2 hold vss vss sg13_lv_nmos w=1u l=0.13u
xcr3 rwl3 hold vss vss sg13_lv_nmos w=1u l=0.13u
xcr4 rwl4 hold vss vss sg13_lv_nmos w=1u l=0.13u
xcr5 rwl5 hold vss vss sg13_lv_nmos w=1u l=0.13u
xcr6 rwl6 hold vss vss sg13_lv_nmos w=1u l=0.13u
xcr7 rwl7 hold vss vss sg13_lv_nmos w=1u l=0.13u
xcr8 rwl8 hold vss vss sg13_lv_nmos w=1u l=0.13u
xcr9 rwl9 hold vss vss sg13_lv_nmos w=1u l=0.13u
xcr10 rwl10 hold vss vss sg13_lv_nmos w=1u l=0.13u
xcr11 rwl11 hold vss vss sg13_lv_nmos w=1u l=0.13u
xcr12 rwl12 hold vss vss sg13_lv_nmos w=1u l=0.13u
xcr13 rwl13 hold vss vss sg13_lv_nmos w=1u l=0.13u
xcr14 rwl14 hold vss vss sg13_lv_nmos w=1u l=0.13u
xcr15 rwl15 hold vss vss sg13_lv_nmos w=1u l=0.13u
xcw0 wwl0 hold vss vss sg13_lv_nmos w=1u l=0.13u
xcw1 wwl1 hold vss vss sg13_lv_nmos w=1u l=0.13u
xcw2 wwl2 hold vss vss sg13_lv_nmos w=1u l=0.13u
xcw3 wwl3 hold vss vss sg13_lv_nmos w=1u l=0.13u
xcw4 wwl4 hold vss vss sg13_lv_nmos w=1u l=0.13u
xcw5 wwl5 hold vss vss sg13_lv_nmos w=1u l=0.13u
xcw6 wwl6 hold vss vss sg13_lv_nmos w=1u l=0.13u
xcw7 wwl7 hold vss vss sg13_lv_nmos w=1u l=0.13u
xcw8 wwl8 hold vss vss sg13_lv_nmos w=1u l=0.13u
xcw9 wwl9 hold vss vss sg13_lv_nmos w=1u l=0.13u
xcw10 wwl10 hold vss vss sg13_lv_nmos w=1u l=0.13u
xcw11 wwl11 hold vss vss sg13_lv_nmos w=1u l=0.13u
xcw12 wwl12 hold vss vss sg13_lv_nmos w=1u l=0.13u
xcw13 wwl13 hold vss vss sg13_lv_nmos w=1u l=0.13u
xcw14 wwl14 hold vss vss sg13_lv_nmos w=1u l=0.13u
xcw15 wwl15 hold vss vss sg13_lv_nmos w=1u l=0.13u

* output isolation
* hold goes on the outer PMOS, which leaves the faster inner input to the data
xiso0 hold rdq_b0 rdata0 vdd vss nor2 wn=0.3u wp=1.0u
xiso1 hold rdq_b1 rdata1 vdd vss nor2 wn=0.3u wp=1.0u
xiso2 hold rdq_b2 rdata2 vdd vss nor2 wn=0.3u wp=1.0u
xiso3 hold rdq_b3 rdata3 vdd vss nor2 wn=0.3u wp=1.0u
xiso4 hold rdq_b4 rdata4 vdd vss nor2 wn=0.3u wp=1.0u
xiso5 hold rdq_b5 rdata5 vdd vss nor2 wn=0.3u wp=1.0u
xiso6 hold rdq_b6 rdata6 vdd vss nor2 wn=0.3u wp=1.0u
xiso7 hold rdq_b7 rdata7 vdd vss nor2 wn=0.3u wp=1.0u
xiso8 hold rdq_b8 rdata8 vdd vss nor2 wn=0.3u wp=1.0u
xiso9 hold rdq_b9 rdata9 vdd vss nor2 wn=0.3u wp=1.0u
xiso10 hold rdq_b10 rdata10 vdd vss nor2 wn=0.3u wp=1.0u
xiso11 hold rdq_b11 rdata11 vdd vss nor2 wn=0.3u wp=1.0u
xiso12 hold rdq_b12 rdata12 vdd vss nor2 wn=0.3u wp=1.0u
xiso13 hold rdq_b13 rdata13 vdd vss nor2 wn=0.3u wp=1.0u
xiso14 hold rdq_b14 rdata14 vdd vss nor2 wn=0.3u wp=1.0u
xiso15 hold rdq_b15 rdata15 vdd vss nor2 wn=0.3u wp=1.0u
xisoerr hold err_b err vdd vss nor2 wn=0.3u wp=1.0u
.ends power_switch
