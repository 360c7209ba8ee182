cki bench: CK from a 1 MHz + 100 ppm CKI with 5 ns edges through 1 kOhm and 3 pF
* VDD through 100 Ohm with 5 pF; VDDI from the vddi block. Copy 1 drives four kit flops' clock pins
* and 20 fF of wire; copy 2 drives nothing, so its current is the buffer's own, beyond its load.

.param per={1/1.0001e6}
Vs s 0 {vdd}
Rs s vdd 100
Cs vdd 0 5p
Xr vdd vddi 0 vddi

Vck src 0 PULSE(0 {vdd} 1u 5n 5n {per/2-5n} {per})
Rk1 src cki1 1k
Ck1 cki1 0 3p
Rk2 src cki2 1k
Ck2 cki2 0 3p

* loaded copy, supply pins through ammeters
Vd1 vdd vd1 0
Vi1 vddi vi1 0
Xc1 cki1 ck1 vd1 vi1 0 cki_buffer
Xf1 ck1 0 0 0 0 vddi vddi q1 sky130_fd_sc_hd__dfrtp_1
Xf2 ck1 0 0 0 0 vddi vddi q2 sky130_fd_sc_hd__dfrtp_1
Xf3 ck1 0 0 0 0 vddi vddi q3 sky130_fd_sc_hd__dfrtp_1
Xf4 ck1 0 0 0 0 vddi vddi q4 sky130_fd_sc_hd__dfrtp_1
Cw1 ck1 0 20f

* unloaded copy
Vd2 vdd vd2 0
Vi2 vddi vi2 0
Xc2 cki2 ck2 vd2 vi2 0 cki_buffer

.control
set num_threads=1
tran 0.2n 13u
* CK crossing half of VDDI, CKI (pin) crossing half of VDD
let ckx = v(ck1) - v(vddi) / 2
let cix = v(cki1) - v(vdd) / 2
meas tran tr5 when ckx=0 rise=5
meas tran tf5 when ckx=0 fall=5
meas tran tr6 when ckx=0 rise=6
meas tran tr10 when ckx=0 rise=10
meas tran tf10 when ckx=0 fall=10
meas tran tr11 when ckx=0 rise=11
meas tran ti5 when cix=0 rise=5
meas tran tj5 when cix=0 fall=5
* ten whole periods from the second rising edge of the source
meas tran qd1 integ i(Vd1) from=2u to=11.9990001u
meas tran qi1 integ i(Vi1) from=2u to=11.9990001u
meas tran qd2 integ i(Vd2) from=2u to=11.9990001u
meas tran qi2 integ i(Vi2) from=2u to=11.9990001u
meas tran vi find v(vddi) at=12u
meas tran vd find v(vdd) at=12u
let duty5 = (tf5 - tr5) / (tr6 - tr5)
let duty10 = (tf10 - tr10) / (tr11 - tr10)
let duty = 100 * (duty5 + duty10) / 2
let dr = 1e9 * (tr5 - ti5)
let df = 1e9 * (tf5 - tj5)
let dly = max(dr, df)
let span = 9.9990001u
let iavg = 1e9 * (qd1 + qi1) / span
let iown = 1e9 * (qd2 + qi2) / span
let pown = 1e6 * (qd2 * vd + qi2 * vi) / span
echo "ck_duty_pct = $&duty"
echo "ck_delay_ns = $&dly"
echo "ck_delay_rise_ns = $&dr"
echo "ck_delay_fall_ns = $&df"
echo "i_avg_na = $&iavg"
echo "i_own_na = $&iown"
echo "p_own_uw = $&pown"
.endc
.end
