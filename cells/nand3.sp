* Three-input NAND of the periphery
.subckt nand3 a b c y vdd vss wn=0.6u wp=0.5u
* three in series, so N tripled
xpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u
xpc y c vdd vdd sg13_lv_pmos w={wp} l=0.13u
xna y a m1 vss sg13_lv_nmos w={wn} l=0.13u
xnb m1 b m2 vss sg13_lv_nmos w={wn} l=0.13u
xnc m2 c vss vss sg13_lv_nmos w={wn} l=0.13u
.ends nand3
