* Static inverter of the periphery
.subckt inv a y vdd vss wn=0.3u wp=0.6u
* P twice N for equal edges
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u
.ends inv
