* read_path: read access time at 200 MHz, macro clock pin to set-dominant latch output, on one full read path
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include ../cells/bitslice.sp

.param period=5n t0=1n tr=100p
vdd vdd 0 {vdd}
vclk clksrc 0 pulse(0 {vdd} {t0} {tr} {tr} {period/2-tr} {period})
vren rensrc 0 {vdd}
vra0 rasrc0 0 0
vra1 rasrc1 0 0
vra2 rasrc2 0 0
* row 0 at edges 0 and 2, row 8 at edge 1; the read at edge 2 is timed
vra3 rasrc3 0 pwl(0 0 {t0+0.5*period} 0 {t0+0.5*period+tr} {vdd} {t0+1.5*period} {vdd} {t0+1.5*period+tr} 0)
.include inc/read_column.inc
.include inc/column_ic.inc

.options method=gear reltol=1e-4
.save v(clk) v(xcol.xrd.sdl) v(vdd) v(vddp)

.param tstep=10p
* Starts from the stored column, precharged bitlines and an awake header with every other node at 0,
* so two reads come before the timed one: at ss and -40 C the operating point of the latches had not
* converged after 17 minutes.
.tran {tstep} 14n uic

* The figure was shown to move under 2% with the step halved (tstep=5p), outside the sign-off run.
.control
set num_threads=1
run
let vh = v(vdd)[0]/2
meas tran access trig v(clk) val=vh td=10.5n rise=1 targ v(xcol.xrd.sdl) val=vh td=10.5n rise=1
let access_ns = access*1e9
echo "access_ns = $&access_ns"
* header drop, averaged from the timed edge to the end of the run
meas tran rail avg v(vddp) from=11n to=14n
let vddp_drop_mv = (v(vdd)[0] - rail)*1e3
echo "vddp_drop_mv = $&vddp_drop_mv"
.endc
.end
