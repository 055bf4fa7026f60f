* Two-input NOR of the periphery
.subckt nor2 a b y vdd vss wn=0.3u wp=1.0u
* series P, so P over three times N
xpa mid a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xpb y b mid vdd sg13_lv_pmos w={wp} l=0.13u
xna y a vss vss sg13_lv_nmos w={wn} l=0.13u
xnb y b vss vss sg13_lv_nmos w={wn} l=0.13u
.ends nor2
