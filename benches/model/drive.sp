* drive: saturation current of the logic devices against supply and temperature, for the delay law

vn n 0 {vdd}
* one micron of each logic device, gate tied to drain: the current of a switching gate at Vgs = Vds

xn n n 0 0 sg13_lv_nmos w=1u l=0.13u
xp 0 0 n n sg13_lv_pmos w=1u l=0.13u

.control
set num_threads=1
dc vn 0.8 1.4 0.02 temp -40 125 55
wrdata drive.txt -i(vn)
.endc
.end
