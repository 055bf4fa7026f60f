* Static write driver for one column's WBL and WBLB
.subckt write_driver d wbl wblb vddp vss
* each side pulls ~12 fF of bitline low against one cell's minimum pull-up
xinv0 d wblb vddp vss inv wn=0.6u wp=0.6u
xinv1 wblb wbl vddp vss inv wn=0.6u wp=0.6u
.ends write_driver
