* vddi: internal 1.8 V-device rail, loop-free native follower from a clamped gate reference
.subckt vddi VDD VDDI VSS
* gate pull-up: four long thick PMOS in series, gates at VSS (tens of nA)
XP1 g1 VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2 g2 VSS g1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP3 g3 VSS g2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP4 G VSS g3 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* gate clamp: two long thick NMOS diodes, about 1.8 V at ff_hot and 1.9 V at ss_cold
XC1 G G c1 c1 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC2 c1 c1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* XC1 sits in its own p-well (body at c1) inside a deep n-well at VDD
XDW c1 VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=120e-12 perim=60e-6
* gate hold: MIM to VDD, so G rises with VDD at power-up
XCG G VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* follower: native 3.3 V device, wide for small Vgs at ~1 uA
XF VDD G VDDI VSS sky130_fd_pr__nfet_03v3_nvt w=40 l=0.9 ad=11.6 as=11.6 pd=80.58 ps=80.58
* bleed: mirror of XC2, holds the follower above leakage-level current when idle
XB VDDI c1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* decap: 1.8 V MOS capacitors, about 25 pF (0.3 pC edge charge -> ~12 mV)
XD VSS VDDI VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=30
.ends vddi
