* Lean rising-edge flip-flop with asynchronous clear
.subckt dffr d clk clr q qb vdd vss
* local clock and clear phases
xck clk ckb vdd vss inv wn=0.2u wp=0.3u
xcl clr clrb vdd vss inv wn=0.15u wp=0.15u

* master, open while clk is low
xtm1n d ckb m1 vss sg13_lv_nmos w=0.2u l=0.13u
xtm1p d clk m1 vdd sg13_lv_pmos w=0.3u l=0.13u
* clear forces the master to the state of a stored 0, so q stays 0 when clr falls in either clock phase
xm2 m1 clrb m2 vdd vss nand2 wn=0.3u wp=0.3u
* weak clocked feedback, minimum width and long so the input TG wins
xfm1 fm m2 vdd vdd sg13_lv_pmos w=0.15u l=0.2u
xfm2 m1 ckb fm vdd sg13_lv_pmos w=0.15u l=0.13u
xfm3 m1 clk fmn vss sg13_lv_nmos w=0.15u l=0.13u
xfm4 fmn m2 vss vss sg13_lv_nmos w=0.15u l=0.2u

* slave, open while clk is high
xts1n m2 clk qb vss sg13_lv_nmos w=0.2u l=0.13u
xts1p m2 ckb qb vdd sg13_lv_pmos w=0.3u l=0.13u
xq qb clr q vdd vss nor2 wn=0.3u wp=0.8u
xfs1 fs q vdd vdd sg13_lv_pmos w=0.15u l=0.2u
xfs2 qb clk fs vdd sg13_lv_pmos w=0.15u l=0.13u
xfs3 qb ckb fsn vss sg13_lv_nmos w=0.15u l=0.13u
xfs4 fsn q vss vss sg13_lv_nmos w=0.15u l=0.2u
.ends dffr
