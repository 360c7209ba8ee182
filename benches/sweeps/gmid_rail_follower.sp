gm/ID sweep: rail follower (native 3.3 V, W = 40, L = 0.9) and gate clamp (two thick NMOS diodes, W = 0.42, L = 20)
* Follower: source held at 1.6 V with the body at VSS (its place in vddi), Vds = 0.3 V, Vgs swept.
* Clamp: a forced current into the two-diode stack (upper diode body at its source), voltage read back.
Vd d 0 1.9
Vg g 0 1.6
Vs s 0 1.6
XF d g s 0 sky130_fd_pr__nfet_03v3_nvt w=40 l=0.9 ad=11.6 as=11.6 pd=80.58 ps=80.58
Ic 0 c 10n
XC1 c c c1 c1 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC2 c1 c1 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.control
set num_threads=1
dc Vg 1.2 2.2 0.002
let id = i(Vs)
let vgs = v(g) - 1.6
let gmid = deriv(id) / id
wrdata follower_gmid.txt vgs id gmid
meas dc vgs_30n find vgs when id=30n
meas dc vgs_750n find vgs when id=750n
meas dc gmid_750n find gmid when id=750n
echo "follower_vgs_30na_v = $&vgs_30n"
echo "follower_vgs_750na_v = $&vgs_750n"
echo "follower_gmid_750na = $&gmid_750n"
dc Ic 1n 1u 1n
meas dc vc_10n find v(c) at=10n
meas dc vc_40n find v(c) at=40n
echo "clamp_v_10na_v = $&vc_10n"
echo "clamp_v_40na_v = $&vc_40n"
.endc
.end
