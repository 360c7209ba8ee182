gm/ID sweep: 1.8 V devices for the comparator preamplifier, latch and switches
* Vds = 0.6 V, body at source, W = 1 um; gm/ID, ID/W and intrinsic gain gm/gds over Vgs per L
.param lsel=1
Vdn dn 0 0.6
Vgn gn 0 0
XN1 dn gn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2 dn gn s2 s2 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN3 dn gn s3 s3 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN4 dn gn s4 s4 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN5 dn gn s5 s5 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vs2 s2 0 0
Vs3 s3 0 0
Vs4 s4 0 0
Vs5 s5 0 0
Vdp dp 0 -0.6
Egp gp 0 gn 0 -1
XP1 dp gp 0 0 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2 dp gp t2 t2 sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP3 dp gp t3 t3 sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP4 dp gp t4 t4 sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP5 dp gp t5 t5 sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 0
Vt5 t5 0 0
* latch input and preamplifier candidates: low-Vt pfet at L = 0.35, high-Vt pfet at L = 1
XP6 dp gp t6 t6 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP7 dp gp t7 t7 sky130_fd_pr__pfet_01v8_hvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vt6 t6 0 0
Vt7 t7 0 0
.control
set num_threads=1
dc Vgn 0 1.2 0.005
let in015 = -i(Vdn) - i(Vs2) - i(Vs3) - i(Vs4) - i(Vs5)
let in050 = i(Vs2)
let in100 = i(Vs3)
let in200 = i(Vs4)
let in400 = i(Vs5)
let ip015 = i(Vdp) - i(Vt2) - i(Vt3) - i(Vt4) - i(Vt5) - i(Vt6) - i(Vt7)
let ip050 = -i(Vt2)
let ip100 = -i(Vt3)
let ip200 = -i(Vt4)
let ip400 = -i(Vt5)
let iplvt = -i(Vt6)
let iphvt = -i(Vt7)
let gmid_n050 = deriv(in050)/in050
let gmid_n200 = deriv(in200)/in200
let gmid_p050 = deriv(ip050)/ip050
let gmid_p200 = deriv(ip200)/ip200
wrdata gmid_comparator_id.txt in015 in050 in100 in200 in400 ip015 ip050 ip100 ip200 ip400 iplvt iphvt
* Vgs at 50 nA/um: the preamplifier's trip point
meas dc vgs_n2_50n find v(gn) when in200=50n
meas dc vgs_p2_50n find v(gn) when ip200=50n
meas dc gmid_n2_50n find gmid_n200 when in200=50n
meas dc gmid_p2_50n find gmid_p200 when ip200=50n
meas dc vth_n015 find v(gn) when in015=100n
meas dc vth_p015 find v(gn) when ip015=100n
echo "vgs_nfet_l2_50na_v = $&vgs_n2_50n"
echo "vgs_pfet_l2_50na_v = $&vgs_p2_50n"
echo "gmid_nfet_l2_50na = $&gmid_n2_50n"
echo "gmid_pfet_l2_50na = $&gmid_p2_50n"
echo "vth_nfet_l015_v = $&vth_n015"
echo "vth_pfet_l015_v = $&vth_p015"
.endc
.end
