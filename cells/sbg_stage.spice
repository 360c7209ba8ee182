* sbg_stage: self-biased-gate Dickson stage, with coupling-capacitor variants for high DC levels

* devices of one stage; n1 is the pumped node, g the pump's self-biased gate
.subckt sbg_core n1 g DCIN DCOUT DNW
* clamp: p-well at DCIN, its source while blocking; gate at DCOUT lifts the clamp by one stage step
XM2 DCIN DCOUT n1 DCIN sky130_fd_pr__nfet_01v8_lvt w=15 l=0.35 nf=2 ad=2.18 as=4.35 pd=15.58 ps=31.16
* pump: p-well at n1, its source while blocking
XM1 n1 g DCOUT n1 sky130_fd_pr__nfet_01v8_lvt w=15 l=0.35 nf=2 ad=2.18 as=4.35 pd=15.58 ps=31.16
* upper leg of the bias divider, back to back: M4 diode from DCOUT, M3 at Vgs = 0 into g
XM4 DCOUT DCOUT mid DCIN sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* thick oxide: its high threshold lets g peak about 0.4 V above mid before M3 clips it, so the
* settled gate sits above DCOUT; a thin-oxide M3 clipped g to DCOUT - 0.15 V and starved M1.
* Width 4 keeps the gate's time constant near 150 us, so the simulator's charge error cannot move it
XM3 mid g g DCIN sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* start-up and lower leg: lifts g to n1 - Vth within cycles, leaks g back toward n1 once settled
XM5 n1 n1 g DCIN sky130_fd_pr__nfet_01v8 w=1.7 l=4 ad=0.49 as=0.49 pd=3.98 ps=3.98
* isolated p-wells in the deep n-well at DNW: one at n1 for M1; one at DCIN for M2 and the bias
* devices, whose junctions would charge mid from n1's RF peaks in n1's well
XDW1 n1 DNW sky130_fd_pr__model__parasitic__diode_pw2dn area=50e-12 perim=30e-6
XDW2 DCIN DNW sky130_fd_pr__model__parasitic__diode_pw2dn area=70e-12 perim=36e-6
.ends sbg_core

* stages 1 to 4: n1 stays below 5 V, so single MIMs
.subckt sbg_stage RF DCIN DCOUT DNW VSS
* CF1 about 6x the pump's gate load; CF2 sets the gate swing near 0.8 of RF
XCF1 RF n1 sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XCF2 RF g sky130_fd_pr__cap_mim_m3_1 w=11 l=11
* output hold to VSS; a hold against DCIN couples each stage's ripple into the next
XCD DCOUT VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Xcore n1 g DCIN DCOUT DNW sbg_core
.ends sbg_stage

* stages 5 to 8: up to 10 V DC at 1 MOhm, two MIMs in series (m3_1 under m3_2), each twice the area
.subckt sbg_stage_s2 RF DCIN DCOUT DNW VSS
XCF1A RF c1 sky130_fd_pr__cap_mim_m3_1 w=21.2 l=21.2
XCF1B c1 n1 sky130_fd_pr__cap_mim_m3_2 w=21.2 l=21.2
XCF2A RF c2 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XCF2B c2 g sky130_fd_pr__cap_mim_m3_2 w=15.6 l=15.6
XCDA DCOUT d1 sky130_fd_pr__cap_mim_m3_2 w=31 l=31
XCDB d1 VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31
Xcore n1 g DCIN DCOUT DNW sbg_core
.ends sbg_stage_s2

* stages 9 and 10: up to 13 V DC, three MIMs in series, each three times the area
.subckt sbg_stage_s3 RF DCIN DCOUT DNW VSS
XCF1A RF c1 sky130_fd_pr__cap_mim_m3_1 w=26 l=26
XCF1B c1 c3 sky130_fd_pr__cap_mim_m3_2 w=26 l=26
XCF1C c3 n1 sky130_fd_pr__cap_mim_m3_1 w=26 l=26
XCF2A RF c2 sky130_fd_pr__cap_mim_m3_1 w=19 l=19
XCF2B c2 c4 sky130_fd_pr__cap_mim_m3_2 w=19 l=19
XCF2C c4 g sky130_fd_pr__cap_mim_m3_1 w=19 l=19
XCDA DCOUT d1 sky130_fd_pr__cap_mim_m3_1 w=38 l=38
XCDB d1 d2 sky130_fd_pr__cap_mim_m3_2 w=38 l=38
XCDC d2 VSS sky130_fd_pr__cap_mim_m3_1 w=38 l=38
Xcore n1 g DCIN DCOUT DNW sbg_core
.ends sbg_stage_s3
