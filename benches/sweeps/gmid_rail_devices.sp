gm/ID sweep: thick-oxide and native devices, body at source, Vds = 1 V
* ID at a swept Vgs for the rail, reset and clock-input candidates; Vth taken at 10 nA x W/L;
* the native 5 V device's current at Vgs = 0 is the reset detector's reference current (per W/L = 1)
Vd d 0 1
Vg g 0 0
XNT d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN3 d g s3 s3 sky130_fd_pr__nfet_03v3_nvt w=1 l=0.9 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN5 d g s5 s5 sky130_fd_pr__nfet_05v0_nvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vs3 s3 0 0
Vs5 s5 0 0
Vdp dp 0 -1
XPT dp gp 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Egp gp 0 g 0 -1
.control
dc Vg -0.5 2 0.005
let int = -i(Vd) - i(Vs3) - i(Vs5)
let in3 = i(Vs3)
let in5 = i(Vs5)
let ip = i(Vdp)
let gmid_nt = deriv(int) / int
let gmid_p = deriv(ip) / ip
wrdata devices_id.txt int in3 in5 ip gmid_nt gmid_p
meas dc vt_nt find v(g) when int=10n
meas dc vt_n3 find v(g) when in3=11.1n
meas dc vt_n5 find v(g) when in5=10n
meas dc vt_p find v(g) when ip=10n
meas dc in5_0 find in5 at=0
let in5_0na = 1e9 * in5_0
echo "vth_nfet_g5_v = $&vt_nt"
echo "vth_nvt33_v = $&vt_n3"
echo "vth_nvt50_v = $&vt_n5"
echo "vth_pfet_g5_v = $&vt_p"
echo "nvt50_id_vgs0_na = $&in5_0na"
.endc
.end
