* 8T bitcell: 6T storage written through wbl/wblb, two-NMOS read port to lbl
.subckt bitcell wwl wbl wblb rwl lbl vdd vss
* storage: pull-down twice the pull-up, so the access device writes against a minimum PMOS at sf
xpu0 q qb vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xpd0 q qb vss vss sg13_lv_nmos w=0.3u l=0.13u
xpu1 qb q vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xpd1 qb q vss vss sg13_lv_nmos w=0.3u l=0.13u

* write access, as wide as the pull-down: no half-selected cell on a write row
xax0 wbl wwl q vss sg13_lv_nmos w=0.3u l=0.13u
xax1 wblb wwl qb vss sg13_lv_nmos w=0.3u l=0.13u

* read port: a stored 1 discharges lbl
* 0.8u each: the far LBL of the drawn column (12 fF of wire with the slice's share) took 180 ps to discharge
* at tt with 0.4u; 0.6u and then 0.8u took 55 and 25 ps more off the read access, for 0.2 um of cell height
xrd0 lbl rwl rn vss sg13_lv_nmos w=0.8u l=0.13u
xrd1 rn q vss vss sg13_lv_nmos w=0.8u l=0.13u
.ends bitcell
