Quasi-static sweep: reset detector trip of the por block, VDD slowly up and down, VDDI from the vddi block
* VDD ramps 0 -> 2.0 V in 400 us and back (5 mV/us, slow next to the detector's nA currents);
* trip: the detector node x crossing VDD/2, up (hysteresis device in) and down (out).
Vs s 0 PWL(0 0 400u 2.0 800u 0)
Rs s vdd 100
Xr vdd vddi 0 vddi
Vm vdd vddp 0
Xp vddp vddi 0 rstn por
.control
set num_threads=1
tran 50n 800u
let hx = v(xp.x) - v(vdd) / 2
meas tran vup find v(vdd) when hx=0 rise=1
meas tran vdn find v(vdd) when hx=0 fall=1
meas tran iq198 avg i(Vm) from=390u to=400u
let iq = 1e9 * iq198
echo "por_trip_up_v = $&vup"
echo "por_trip_down_v = $&vdn"
echo "por_iq_2v_na = $&iq"
.endc
.end
