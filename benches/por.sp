por bench: VDD ramps 0 -> vdd over 20 us, holds, and ramps back down; RSTN release and static current
* VDD comes through 100 Ohm with 5 pF; VDDI is made from it by the vddi block, so both rise together.
* RSTN drives the reset pins of two kit flops on VDDI.

Vs s 0 PWL(0 0 20u {vdd} 50u {vdd} 70u 0)
Rs s vdd 100
Cs vdd 0 5p
Xr vdd vddi 0 vddi
* the por block's supply pins through ammeters
Vmd vdd vddp 0
Vmi vddi vddip 0
Xp vddp vddip 0 rstn por
Xf1 0 0 rstn 0 0 vddi vddi q1 sky130_fd_sc_hd__dfrtp_1
Xf2 0 0 rstn 0 0 vddi vddi q2 sky130_fd_sc_hd__dfrtp_1

.control
set num_threads=1
tran 5n 75u
* RSTN above half of VDDI counts as released once VDDI passes 0.5 V (below it no logic runs)
let rel = v(rstn) - v(vddi) / 2 - (v(vddi) lt 0.5)
meas tran t15 when v(vdd)=1.5 rise=1
meas tran trel when rel=0 rise=1
meas tran vrel find v(vdd) when rel=0 rise=1
meas tran virel find v(vddi) when rel=0 rise=1
meas tran tre when rel=0 fall=1
meas tran vre find v(vdd) when rel=0 fall=1
* static current of the block (both pins) with VDD held, released
meas tran iqd avg i(Vmd) from=40u to=50u
meas tran iqi avg i(Vmi) from=40u to=50u
* RSTN must stay above half of VDDI from 0.5 us after release to the start of the ramp down
let late = time gt (trel + 0.5u)
let early = time lt 50u
let hold = v(rstn) - v(vddi) / 2 + 10 * (1 - late * early)
let rmin = vecmin(hold)
let trus = 1e6 * (trel - t15)
let iq = 1e9 * (iqd + iqi)
echo "t_release_us = $&trus"
echo "vdd_at_release_v = $&vrel"
echo "vddi_at_release_v = $&virel"
echo "vdd_at_reassert_v = $&vre"
echo "rstn_hold_margin_v = $&rmin"
echo "iq_na = $&iq"
.endc
.end
