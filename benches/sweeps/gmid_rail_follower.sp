gm/ID sweep: rail follower candidates, source at 1.7 V with the body at VSS
* Id(Vgs) for W = 10 (L = 0.9 native 3.3 V, else 1) at Vds = 0.2 V, Vsb = 1.7 V: native 3.3 V, native 5 V, thick-oxide
.param vs=1.7
Vd d 0 {vs+0.2}
Vg g 0 {vs}
Vs s 0 {vs}
XN3 d g s 0 sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=21 ps=21
XN5 d g s2 0 sky130_fd_pr__nfet_05v0_nvt w=10 l=1 ad=2.9 as=2.9 pd=21 ps=21
XTK d g s3 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=21 ps=21
Vs2 s2 0 {vs}
Vs3 s3 0 {vs}
.control
dc Vg 0.8 2.7 0.005
let id3 = i(Vs)
let id5 = i(Vs2)
let idt = i(Vs3)
let vgs = v(g) - 1.7
wrdata follower_id.txt vgs id3 id5 idt
meas dc vgs3_100n find vgs when id3=100n
meas dc vgs5_100n find vgs when id5=100n
meas dc vgst_100n find vgs when idt=100n
meas dc vgs3_1u find vgs when id3=1u
meas dc vgs5_1u find vgs when id5=1u
meas dc vgst_1u find vgs when idt=1u
echo "vgs_nvt33_100n_v = $&vgs3_100n"
echo "vgs_nvt50_100n_v = $&vgs5_100n"
echo "vgs_g5_100n_v = $&vgst_100n"
echo "vgs_nvt33_1u_v = $&vgs3_1u"
echo "vgs_nvt50_1u_v = $&vgs5_1u"
echo "vgs_g5_1u_v = $&vgst_1u"
.endc
.end
