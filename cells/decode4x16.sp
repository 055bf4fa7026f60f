* 4-to-16 row decode with enable, gated by a wordline enable, and wordline drivers
.subckt decode4x16 a0 a0b a1 a1b a2 a2b a3 a3b en wl_en
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vddp vss wn=0.5u wp=1.0u gn=0.6u gp=0.35u ge=0.15u pn=0.3u pp=0.6u

* low predecode
* each predecode line drives four row gates and wire; the inverter size comes from the decoder
xpl0 a0b a1b plb0 vddp vss nand2
xpli0 plb0 pl0 vddp vss inv wn={pn} wp={pp}
xpl1 a0 a1b plb1 vddp vss nand2
xpli1 plb1 pl1 vddp vss inv wn={pn} wp={pp}
xpl2 a0b a1 plb2 vddp vss nand2
xpli2 plb2 pl2 vddp vss inv wn={pn} wp={pp}
xpl3 a0 a1 plb3 vddp vss nand2
xpli3 plb3 pl3 vddp vss inv wn={pn} wp={pp}

* high predecode, carrying the enable
* same four-gate load
xph0 a2b a3b en phb0 vddp vss nand3
xphi0 phb0 ph0 vddp vss inv wn={pn} wp={pp}
xph1 a2 a3b en phb1 vddp vss nand3
xphi1 phb1 ph1 vddp vss inv wn={pn} wp={pp}
xph2 a2b a3 en phb2 vddp vss nand3
xphi2 phb2 ph2 vddp vss inv wn={pn} wp={pp}
xph3 a2 a3 en phb3 vddp vss nand3
xphi3 phb3 ph3 vddp vss inv wn={pn} wp={pp}

* row gates, the enable on the device next to the output since it arrives last, and wordline drivers
* The enable's P gets an extra device in parallel (ge), because the enable falling at the clock edge is what
* turns the old row off; the predecode P devices only ever switch while the enable is low.
* The defaults keep the write decoder's enable P at the 0.5u it always had.
* the row gate and driver sizes come from the decoder that places them
xrow0 wl_en pl0 ph0 wlb0 vddp vss nand3 wn={gn} wp={gp}
xrowe0 wlb0 wl_en vddp vddp sg13_lv_pmos w={ge} l=0.13u
xdrv0 wlb0 wl0 vddp vss inv wn={wn} wp={wp}
xrow1 wl_en pl1 ph0 wlb1 vddp vss nand3 wn={gn} wp={gp}
xrowe1 wlb1 wl_en vddp vddp sg13_lv_pmos w={ge} l=0.13u
xdrv1 wlb1 wl1 vddp vss inv wn={wn} wp={wp}
xrow2 wl_en pl2 ph0 wlb2 vddp vss nand3 wn={gn} wp={gp}
xrowe2 wlb2 wl_en vddp vddp sg13_lv_pmos w={ge} l=0.13u
xdrv2 wlb2 wl2 vddp vss inv wn={wn} wp={wp}
xrow3 wl_en pl3 ph0 wlb3 vddp vss nand3 wn={gn} wp={gp}
xrowe3 wlb3 wl_en vddp vddp sg13_lv_pmos w={ge} l=0.13u
xdrv3 wlb3 wl3 vddp vss inv wn={wn} wp={wp}
xrow4 wl_en pl0 ph1 wlb4 vddp vss nand3 wn={gn} wp={gp}
xrowe4 wlb4 wl_en vddp vddp sg13_lv_pmos w={ge} l=0.13u
xdrv4 wlb4 wl4 vddp vss inv wn={wn} wp={wp}
xrow5 wl_en pl1 ph1 wlb5 vddp vss nand3 wn={gn} wp={gp}
xrowe5 wlb5 wl_en vddp vddp sg13_lv_pmos w={ge} l=0.13u
xdrv5 wlb5 wl5 vddp vss inv wn={wn} wp={wp}
xrow6 wl_en pl2 ph1 wlb6 vddp vss nand3 wn={gn} wp={gp}
xrowe6 wlb6 wl_en vddp vddp sg13_lv_pmos w={ge} l=0.13u
xdrv6 wlb6 wl6 vddp vss inv wn={wn} wp={wp}
xrow7 wl_en pl3 ph1 wlb7 vddp vss nand3 wn={gn} wp={gp}
xrowe7 wlb7 wl_en vddp vddp sg13_lv_pmos w={ge} l=0.13u
xdrv7 wlb7 wl7 vddp vss inv wn={wn} wp={wp}
xrow8 wl_en pl0 ph2 wlb8 vddp vss nand3 wn={gn} wp={gp}
xrowe8 wlb8 wl_en vddp vddp sg13_lv_pmos w={ge} l=0.13u
xdrv8 wlb8 wl8 vddp vss inv wn={wn} wp={wp}
xrow9 wl_en pl1 ph2 wlb9 vddp vss nand3 wn={gn} wp={gp}
xrowe9 wlb9 wl_en vddp vddp sg13_lv_pmos w={ge} l=0.13u
xdrv9 wlb9 wl9 vddp vss inv wn={wn} wp={wp}
xrow10 wl_en pl2 ph2 wlb10 vddp vss nand3 wn={gn} wp={gp}
xrowe10 wlb10 wl_en vddp vddp sg13_lv_pmos w={ge} l=0.13u
xdrv10 wlb10 wl10 vddp vss inv wn={wn} wp={wp}
xrow11 wl_en pl3 ph2 wlb11 vddp vss nand3 wn={gn} wp={gp}
xrowe11 wlb11 wl_en vddp vddp sg13_lv_pmos w={ge} l=0.13u
xdrv11 wlb11 wl11 vddp vss inv wn={wn} wp={wp}
xrow12 wl_en pl0 ph3 wlb12 vddp vss nand3 wn={gn} wp={gp}
xrowe12 wlb12 wl_en vddp vddp sg13_lv_pmos w={ge} l=0.13u
xdrv12 wlb12 wl12 vddp vss inv wn={wn} wp={wp}
xrow13 wl_en pl1 ph3 wlb13 vddp vss nand3 wn={gn} wp={gp}
xrowe13 wlb13 wl_en vddp vddp sg13_lv_pmos w={ge} l=0.13u
xdrv13 wlb13 wl13 vddp vss inv wn={wn} wp={wp}
xrow14 wl_en pl2 ph3 wlb14 vddp vss nand3 wn={gn} wp={gp}
xrowe14 wlb14 wl_en vddp vddp sg13_lv_pmos w={ge} l=0.13u
xdrv14 wlb14 wl14 vddp vss inv wn={wn} wp={wp}
xrow15 wl_en pl3 ph3 wlb15 vddp vss nand3 wn={gn} wp={gp}
xrowe15 wlb15 wl_en vddp vddp sg13_lv_pmos w={ge} l=0.13u
xdrv15 wlb15 wl15 vddp vss inv wn={wn} wp={wp}

* estimated predecode wire, 30 um along the row gates at 0.2 fF/um
cw_pl0 pl0 vss 6f
cw_pl1 pl1 vss 6f
cw_pl2 pl2 vss 6f
cw_pl3 pl3 vss 6f
cw_ph0 ph0 vss 6f
cw_ph1 ph1 vss 6f
cw_ph2 ph2 vss 6f
cw_ph3 ph3 vss 6f
.ends decode4x16
