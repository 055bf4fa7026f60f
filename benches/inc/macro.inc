* The macro with its bench drivers and loads. The deck gives the sources clksrc, pdsrc, wensrc, rensrc,
* wasrc0..3, rasrc0..3 and wdsrc0..15, and the parameter rsrc.

* the macro's supply alone on vdd; the clock driver has its own
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
xck1 clksrc clkb vdrv 0 inv wn=1u wp=2u
xck2 clkb clkdrv vdrv 0 inv wn=2u wp=4u
* ammeter at the clock pin
vclkpin clkdrv clk 0

* source impedance of every other input
rpd pdsrc pd {rsrc}
rwen wensrc wen {rsrc}
rren rensrc ren {rsrc}
rwa0 wasrc0 waddr0 {rsrc}
rra0 rasrc0 raddr0 {rsrc}
rwa1 wasrc1 waddr1 {rsrc}
rra1 rasrc1 raddr1 {rsrc}
rwa2 wasrc2 waddr2 {rsrc}
rra2 rasrc2 raddr2 {rsrc}
rwa3 wasrc3 waddr3 {rsrc}
rra3 rasrc3 raddr3 {rsrc}
rwd0 wdsrc0 wdata0 {rsrc}
rwd1 wdsrc1 wdata1 {rsrc}
rwd2 wdsrc2 wdata2 {rsrc}
rwd3 wdsrc3 wdata3 {rsrc}
rwd4 wdsrc4 wdata4 {rsrc}
rwd5 wdsrc5 wdata5 {rsrc}
rwd6 wdsrc6 wdata6 {rsrc}
rwd7 wdsrc7 wdata7 {rsrc}
rwd8 wdsrc8 wdata8 {rsrc}
rwd9 wdsrc9 wdata9 {rsrc}
rwd10 wdsrc10 wdata10 {rsrc}
rwd11 wdsrc11 wdata11 {rsrc}
rwd12 wdsrc12 wdata12 {rsrc}
rwd13 wdsrc13 wdata13 {rsrc}
rwd14 wdsrc14 wdata14 {rsrc}
rwd15 wdsrc15 wdata15 {rsrc}

xdut clk raddr0 raddr1 raddr2 raddr3 ren waddr0 waddr1 waddr2 waddr3 wen
+ wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 wdata7 wdata8 wdata9 wdata10 wdata11 wdata12 wdata13 wdata14 wdata15
+ pd rdata0 rdata1 rdata2 rdata3 rdata4 rdata5 rdata6 rdata7 rdata8 rdata9 rdata10 rdata11 rdata12 rdata13 rdata14 rdata15 err vdd 0 rf16x16

* next stage of each output: a register input and its wire
cl_rdata0 rdata0 0 10f
cl_rdata1 rdata1 0 10f
cl_rdata2 rdata2 0 10f
cl_rdata3 rdata3 0 10f
cl_rdata4 rdata4 0 10f
cl_rdata5 rdata5 0 10f
cl_rdata6 rdata6 0 10f
cl_rdata7 rdata7 0 10f
cl_rdata8 rdata8 0 10f
cl_rdata9 rdata9 0 10f
cl_rdata10 rdata10 0 10f
cl_rdata11 rdata11 0 10f
cl_rdata12 rdata12 0 10f
cl_rdata13 rdata13 0 10f
cl_rdata14 rdata14 0 10f
cl_rdata15 rdata15 0 10f
cl_err err 0 10f
