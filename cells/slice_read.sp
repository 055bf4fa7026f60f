* Read slice of one bit: bitline merge, set-dominant latch, capture flip-flop and shadow detector
.subckt slice_read lbl0 lbl1 pch_b sdl_rst clk_s qb err vddp vss

* local bitline precharge
* 0.8u brings about 11 fF from 0 to 95% in about 140 ps at tt, so tp has room at ss
xplbl0 lbl0 pch_b vddp vddp sg13_lv_pmos w=0.8u l=0.13u
xplbl1 lbl1 pch_b vddp vddp sg13_lv_pmos w=0.8u l=0.13u

* local bitline keepers
* Long and narrow: they still beat 8 leaking cells by orders of magnitude at fs,
* and slow the cell discharge by about 11% at sf.
xklbl0 lbl0 nd vddp vddp sg13_lv_pmos w=0.15u l=0.8u
xklbl1 lbl1 nd vddp vddp sg13_lv_pmos w=0.15u l=0.8u

* merge NAND
* P sized for the read edge of nd, N for nd to fall early in the precharge pulse
xpm0 nd lbl0 vddp vddp sg13_lv_pmos w=0.6u l=0.13u
xpm1 nd lbl1 vddp vddp sg13_lv_pmos w=0.6u l=0.13u
xnm0 nd lbl0 nm vss sg13_lv_nmos w=0.5u l=0.13u
xnm1 nm lbl1 vss vss sg13_lv_nmos w=0.5u l=0.13u

* global bitline
* precharge close to the pull-down so gbl rises while nd is still falling
xngbl gbl nd vss vss sg13_lv_nmos w=0.6u l=0.13u
* 1.3u: after a read of 1, gbl must come back early in the latch reset pulse, since the reset only acts
* while gbl is high. At fs (slow P) 1.0u left it high for only the last 113 ps of the pulse.
xpgbl gbl pch_b vddp vddp sg13_lv_pmos w=1.3u l=0.13u
xkgbl gbl sdl vddp vddp sg13_lv_pmos w=0.15u l=0.3u

* set-dominant latch
* The reset device sits under the gbl device, so reset only acts while gbl is high.
* The hold pull-up is weak and unswitched, so one reset device a bit overpowers it.
* Reset stack 1.0u: after a read of 1, gbl is high only for the last 130 to 350 ps of the reset pulse
* (fs to ss), and sdl must fall well past the sdlb trip (which mismatch moves) before sdl_rst ends.
* At 0.7u, sdl was still at 0.33 to 0.75 V then in some mismatch samples, and the hold restored the 1.
xpset sdl gbl vddp vddp sg13_lv_pmos w=0.8u l=0.13u
xphold sdl sdlb vddp vddp sg13_lv_pmos w=0.15u l=0.4u
xngate sdl gbl sn vss sg13_lv_nmos w=1.0u l=0.13u
xnrst sn sdl_rst vss vss sg13_lv_nmos w=1.0u l=0.13u
xnhold sn sdlb vss vss sg13_lv_nmos w=0.15u l=0.13u
xpsdlb sdlb sdl vddp vddp sg13_lv_pmos w=0.3u l=0.13u
xnsdlb sdlb sdl vss vss sg13_lv_nmos w=0.15u l=0.13u

* local clock phase
xpck ckb clk_s vddp vddp sg13_lv_pmos w=0.3u l=0.13u
xnck ckb clk_s vss vss sg13_lv_nmos w=0.15u l=0.13u

* delayed clock of the master input
* The first P is wide, so the slow P of fs does not stretch the delay; at 0.45u the capture point at fs fell
* under 20 ps. The second stage's N (ckd falling) then sets the delay, and its minimum width makes it
* longest where the N is slow. The other two devices only move the edges at clk_s rising, when the main
* stack opens the master anyway, so they are minimum (P twice the N).
xpckx ckx clk_s vddp vddp sg13_lv_pmos w=0.7u l=0.13u
xnckx ckx clk_s vss vss sg13_lv_nmos w=0.15u l=0.13u
xpckd ckd ckx vddp vddp sg13_lv_pmos w=0.3u l=0.13u
xnckd ckd ckx vss vss sg13_lv_nmos w=0.15u l=0.13u

* master, open while clk_s is high
* sdl drives gates only. The N side is a 0.7u stack on clk_s, the widest the column takes, and a narrow
* stack on ckd that keeps pulling mb down for two small stages after the pin's edge, which brings the
* capture point of the drawn slice into 20 to 80 ps (design notes, "Capture point of the extracted slice").
* 0.26u sits between the ends of the band: 0.23u captured 82.7 ps before the edge at sf, and at fs the
* capture point falls as the stack widens (21.7 ps at 0.26u).
* The clocked N sits at the bottom to keep mn discharged while open.
* The P stack is 0.29u (the widest that keeps the narrow devices' drawn pitch), so that mb comes back up
* within the short cycles of the window sweep after sdl is reset; at 0.15u mb still sat at 0.5 V at the
* next capture edge at ss and the master kept the old 1.
xpmi mp sdl vddp vddp sg13_lv_pmos w=0.29u l=0.13u
xpmc mb ckb mp vddp sg13_lv_pmos w=0.29u l=0.13u
xnmi mb sdl mn vss sg13_lv_nmos w=0.7u l=0.13u
xnmc mn clk_s vss vss sg13_lv_nmos w=0.7u l=0.13u
xnmi1 mb sdl mn1 vss sg13_lv_nmos w=0.26u l=0.13u
xnmc1 mn1 ckd vss vss sg13_lv_nmos w=0.26u l=0.13u
xpmi2 m mb vddp vddp sg13_lv_pmos w=0.6u l=0.13u
xnmi2 m mb vss vss sg13_lv_nmos w=0.15u l=0.13u
xpmf1 mfp m vddp vddp sg13_lv_pmos w=0.15u l=0.2u
xpmf2 mb clk_s mfp vddp sg13_lv_pmos w=0.15u l=0.13u
xnmf2 mb ckb mfn vss sg13_lv_nmos w=0.15u l=0.13u
xnmf1 mfn m vss vss sg13_lv_nmos w=0.15u l=0.13u

* slave, open while clk_s is low
* drawn right above the master, so m and q stay short wires; qb, from the wider inverter, takes the long one
xnst q ckb m vss sg13_lv_nmos w=0.15u l=0.13u
xpst q clk_s m vddp sg13_lv_pmos w=0.15u l=0.13u
xpqb qb q vddp vddp sg13_lv_pmos w=0.6u l=0.13u
xnqb qb q vss vss sg13_lv_nmos w=0.3u l=0.13u
xpsf1 sfp qb vddp vddp sg13_lv_pmos w=0.15u l=0.13u
xpsf2 q ckb sfp vddp sg13_lv_pmos w=0.15u l=0.13u
xnsf2 q clk_s sfn vss sg13_lv_nmos w=0.15u l=0.13u
xnsf1 sfn qb vss vss sg13_lv_nmos w=0.15u l=0.13u

* shadow latch, open while clk_s is low
* same input stage as the master (P stack 0.29u too, so both load sdl alike); a clocked inverter keeps charge
* off sdl when it opens
xphi hp sdl vddp vddp sg13_lv_pmos w=0.29u l=0.13u
xphc shb clk_s hp vddp sg13_lv_pmos w=0.29u l=0.13u
xnhi shb sdl hn vss sg13_lv_nmos w=0.5u l=0.13u
xnhc hn ckb vss vss sg13_lv_nmos w=0.5u l=0.13u
xpsh sh shb vddp vddp sg13_lv_pmos w=0.6u l=0.13u
xnsh sh shb vss vss sg13_lv_nmos w=0.15u l=0.13u
xphf1 hfp sh vddp vddp sg13_lv_pmos w=0.15u l=0.2u
xphf2 shb ckb hfp vddp sg13_lv_pmos w=0.15u l=0.13u
xnhf2 shb clk_s hfn vss sg13_lv_nmos w=0.15u l=0.13u
xnhf1 hfn sh vss vss sg13_lv_nmos w=0.15u l=0.13u

* local copy of q for the error gate, drawn beside it, so that q stays inside the slave and takes no long wire
* minimum: err has half a cycle to settle
xpql ql qb vddp vddp sg13_lv_pmos w=0.3u l=0.13u
xnql ql qb vss vss sg13_lv_nmos w=0.15u l=0.13u

* error, err = not (ql sh + qb shb)
* minimum: err has half a cycle to settle, and a light gate keeps the latch nodes fast
xpx0 xp ql vddp vddp sg13_lv_pmos w=0.3u l=0.13u
xpx1 xp sh vddp vddp sg13_lv_pmos w=0.3u l=0.13u
xpx2 err qb xp vddp sg13_lv_pmos w=0.3u l=0.13u
xpx3 err shb xp vddp sg13_lv_pmos w=0.3u l=0.13u
xnx0 err ql xn0 vss sg13_lv_nmos w=0.15u l=0.13u
xnx1 xn0 sh vss vss sg13_lv_nmos w=0.15u l=0.13u
xnx2 err qb xn1 vss sg13_lv_nmos w=0.15u l=0.13u
xnx3 xn1 shb vss vss sg13_lv_nmos w=0.15u l=0.13u

.ends slice_read
