* One column: 16 bitcells, the read periphery and detector, and the write driver
.subckt bitslice
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wd pch_b sdl_rst clk_s qb err vdd vddp vss

* cells 0 to 7 on lbl0, 8 to 15 on lbl1
xc0 wwl0 wbl wblb rwl0 lbl0 vdd vss bitcell
xc1 wwl1 wbl wblb rwl1 lbl0 vdd vss bitcell
xc2 wwl2 wbl wblb rwl2 lbl0 vdd vss bitcell
xc3 wwl3 wbl wblb rwl3 lbl0 vdd vss bitcell
xc4 wwl4 wbl wblb rwl4 lbl0 vdd vss bitcell
xc5 wwl5 wbl wblb rwl5 lbl0 vdd vss bitcell
xc6 wwl6 wbl wblb rwl6 lbl0 vdd vss bitcell
xc7 wwl7 wbl wblb rwl7 lbl0 vdd vss bitcell
xc8 wwl8 wbl wblb rwl8 lbl1 vdd vss bitcell
xc9 wwl9 wbl wblb rwl9 lbl1 vdd vss bitcell
xc10 wwl10 wbl wblb rwl10 lbl1 vdd vss bitcell
xc11 wwl11 wbl wblb rwl11 lbl1 vdd vss bitcell
xc12 wwl12 wbl wblb rwl12 lbl1 vdd vss bitcell
xc13 wwl13 wbl wblb rwl13 lbl1 vdd vss bitcell
xc14 wwl14 wbl wblb rwl14 lbl1 vdd vss bitcell
xc15 wwl15 wbl wblb rwl15 lbl1 vdd vss bitcell

xrd lbl0 lbl1 pch_b sdl_rst clk_s qb err vddp vss slice_read
xwd wd wbl wblb vddp vss write_driver
.ends bitslice
