coldstart: whole circuit from all nodes at 0 V, 0 dBm into 100 kOhm, code 8
.include $ROOT/cells/sbg_rectifier.spice
.include $ROOT/cells/output_hold.spice
.include $ROOT/cells/jiarect_analog.spice

* 0 dBm from 50 Ohm, L_ext of Q 8, bond wire and pad
Vrf rfs 0 dc 0 sin(0 0.632456 915e6)
Rsrc rfs port 50
Lext port lx 14.5n
Rext lx lb 10.4203
Lbond lb lp 1n
Rbond lp RFIN 0.15
Cpad RFIN 0 150f

* control rail and clock through their source impedances
Vdd vdds 0 {vdd}
Rrail vdds VDD 100
Vck cks 0 pulse(0 {vdd} 100n 5n 5n 494.95n 999.9n)
Rck cks CKI 1k
Cck CKI 0 2p

* logic held in reset: code 8, sampler reset
Vd3 ld3 0 {vdd}
Rd3 ld3 D3 1k
Rd0 D0 0 1k
Rd1 D1 0 1k
Rd2 D2 0 1k
Vrs lrs 0 {vdd}
Rrs lrs RST_S 1k
Vaz laz 0 {vdd}
Raz laz AZ 1k
Rst STB 0 1k

Xtop RFIN VOUT VDD 0 CKI CK RSTN CMP D0 D1 D2 D3 RST_S AZ STB jiarect_analog
Rload VOUT 0 100k

.options reltol=1e-4 method=trap
.save v(VOUT) v(xtop.xrect.s1) v(xtop.xrect.s5) v(xtop.xrect.s9) v(xtop.xrect.x1.g) v(xtop.xrect.x5.g) v(xtop.xrect.x10.g) v(RFIN)
.control
set num_threads=1
tran 10p 2.1u 0 20p uic
meas tran t_1v when v(VOUT)=1.0 rise=1
let t_1v_us = t_1v * 1e6
print t_1v_us
meas tran vout_2us avg v(VOUT) from=1.99u to=2u
meas tran s1_2us avg v(xtop.xrect.s1) from=1.99u to=2u
meas tran s5_2us avg v(xtop.xrect.s5) from=1.99u to=2u
meas tran s9_2us avg v(xtop.xrect.s9) from=1.99u to=2u
meas tran g1_2us avg v(xtop.xrect.x1.g) from=1.99u to=2u
meas tran g5_2us avg v(xtop.xrect.x5.g) from=1.99u to=2u
meas tran g10_2us avg v(xtop.xrect.x10.g) from=1.99u to=2u
meas tran vpk_rfin max v(RFIN) from=1.5u to=2.1u
.endc
.end
