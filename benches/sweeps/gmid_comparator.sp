* gm/ID sweep: 1.8 V devices of the comparator preamplifier and latch, W = 1 um, |Vds| = 0.6 V
.param vds = 0.6

* nfet_01v8 at L = 0.15, 0.5, 1, 2, 4; each source through its own ammeter
Vdn dn 0 {vds}
Vgn gn 0 0
XN1 dn gn s1 s1 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2 dn gn s2 s2 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN3 dn gn s3 s3 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN4 dn gn s4 s4 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN5 dn gn s5 s5 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vs1 s1 0 0
Vs2 s2 0 0
Vs3 s3 0 0
Vs4 s4 0 0
Vs5 s5 0 0

* pfet_01v8 at the same lengths, and the low-Vt pfet at its minimum L = 0.35
Vdp dp 0 {-vds}
Egp gp 0 gn 0 -1
XP1 dp gp t1 t1 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2 dp gp t2 t2 sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP3 dp gp t3 t3 sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP4 dp gp t4 t4 sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP5 dp gp t5 t5 sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP6 dp gp t6 t6 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vt1 0 t1 0
Vt2 0 t2 0
Vt3 0 t3 0
Vt4 0 t4 0
Vt5 0 t5 0
Vt6 0 t6 0

.control
set num_threads=1
dc Vgn 0 1.2 0.005
let in015 = i(Vs1)
let in050 = i(Vs2)
let in100 = i(Vs3)
let in200 = i(Vs4)
let in400 = i(Vs5)
let ip015 = i(Vt1)
let ip050 = i(Vt2)
let ip100 = i(Vt3)
let ip200 = i(Vt4)
let ip400 = i(Vt5)
let iplvt = i(Vt6)
wrdata gmid_comparator_id.txt in015 in050 in100 in200 in400 ip015 ip050 ip100 ip200 ip400 iplvt

* preamplifier input, pfet L = 1 at 15 nA/um (30 nA in W = 2)
let gp100 = deriv(ip100) / ip100
meas dc vsg_pre find v(gn) when ip100=15n
meas dc gmid_pre find gp100 when ip100=15n
* latch input, nfet L = 1, and preamplifier load, nfet L = 4 at 30 nA/um
let gn100 = deriv(in100) / in100
let gn400 = deriv(in400) / in400
meas dc vgs_latch find v(gn) when in100=1u
meas dc gmid_latch find gn100 when in100=1u
meas dc gmid_load find gn400 when in400=30n
* threshold at 100 nA x W/L
meas dc vth_n100 find v(gn) when in100=100n
meas dc vth_p100 find v(gn) when ip100=100n
meas dc vth_plvt find v(gn) when iplvt=286n
echo "vsg_preamp_v = $&vsg_pre"
echo "gmid_preamp = $&gmid_pre"
echo "gmid_latch_1ua = $&gmid_latch"
echo "gmid_load = $&gmid_load"
echo "vth_nfet_l1_v = $&vth_n100"
echo "vth_pfet_l1_v = $&vth_p100"
echo "vth_pfet_lvt_v = $&vth_plvt"
.endc
.end
