DC sweep: reset detector trip of the por block, VDD up and down, with VDDI from the vddi block
* Trip: the detector node x crossing the first inverter's threshold region (VDD/2); hysteresis from the down sweep.
Vs vdd 0 1.8
Xr vdd vddi 0 vddi
Vm vdd vddp 0
Xp vddp vddi 0 rstn por
.control
set num_threads=1
dc Vs 0.8 2.0 0.002
let hx = v(xp.x) - v(vdd) / 2
meas dc vup find v(vdd) when hx=0 cross=1
meas dc iq198 find i(Vm) at=1.98
dc Vs 2.0 0.8 -0.002
let hx2 = v(xp.x) - v(vdd) / 2
meas dc vdn find v(vdd) when hx2=0 cross=1
let iq = 1e9 * iq198
echo "por_trip_up_v = $&vup"
echo "por_trip_down_v = $&vdn"
echo "por_iq_198_na = $&iq"
.endc
.end
