* sbg_stage: self-biased-gate Dickson stage, with coupling-capacitor variants for high DC levels

* devices of one stage; n1 is the pumped node, g the pump's self-biased gate
.subckt sbg_core n1 g DCIN DCOUT DNW
* clamp: p-well at DCIN, its source while blocking; gate at DCOUT lifts the clamp by one stage step
XM2 DCIN DCOUT n1 DCIN sky130_fd_pr__nfet_01v8_lvt w=25 l=0.35 nf=4 ad=3.63 as=5.44 pd=26.16 ps=39.24
* pump: p-well at n1, its source while blocking (R8)
XM1 n1 g DCOUT n1 sky130_fd_pr__nfet_01v8_lvt w=25 l=0.35 nf=4 ad=3.63 as=5.44 pd=26.16 ps=39.24
* bias divider, back to back from DCOUT: M4 diode into mid, M3 diode from g into mid (Vgs = 0
* toward g). M3 clips the gate's RF peaks near mid + 0.2 V, which sets the gap
XM4 DCOUT DCOUT mid DCIN sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3 mid g g DCIN sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* returns the clipped charge from mid to DCOUT; without it mid floats up on leakage alone and the
* gate's time constant reaches milliseconds, where the simulator's charge error sets the bias
XM6 mid mid DCOUT DCIN sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* start-up and lower leg: lifts g to n1 - Vth within cycles, leaks g back toward n1 once settled
XM5 n1 n1 g DCIN sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* isolated p-wells in the deep n-well at DNW: one at n1 for M1; one at DCIN for M2 and the bias
* devices, whose junctions would charge mid from n1's RF peaks in n1's well
XDW1 n1 DNW sky130_fd_pr__model__parasitic__diode_pw2dn area=60e-12 perim=32e-6
XDW2 DCIN DNW sky130_fd_pr__model__parasitic__diode_pw2dn area=90e-12 perim=40e-6
.ends sbg_core

* stages 1 to 4: n1 and DCOUT stay below 5 V at 1 MOhm, so single MIMs
.subckt sbg_stage RF DCIN DCOUT DNW VSS
* CF1 about 10x node 1's load; CF2 about 4x the pump's gate, so the gate swings 0.8 of RF
XCF1 RF n1 sky130_fd_pr__cap_mim_m3_1 w=18 l=18
XCF2 RF g sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* output hold to VSS; a hold against DCIN couples each stage's ripple into the next
XCD DCOUT VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Xcore n1 g DCIN DCOUT DNW sbg_core
.ends sbg_stage

* stages 5 to 8: up to 10 V DC at 1 MOhm, two MIMs in series (m3_1 under m3_2), each twice the area
.subckt sbg_stage_s2 RF DCIN DCOUT DNW VSS
XCF1A RF c1 sky130_fd_pr__cap_mim_m3_1 w=25.5 l=25.5
XCF1B c1 n1 sky130_fd_pr__cap_mim_m3_2 w=25.5 l=25.5
XCF2A RF c2 sky130_fd_pr__cap_mim_m3_1 w=19.8 l=19.8
XCF2B c2 g sky130_fd_pr__cap_mim_m3_2 w=19.8 l=19.8
XCDA DCOUT d1 sky130_fd_pr__cap_mim_m3_2 w=31 l=31
XCDB d1 VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31
Xcore n1 g DCIN DCOUT DNW sbg_core
.ends sbg_stage_s2

* stages 9 and 10: up to 13 V DC, three MIMs in series, each three times the area
.subckt sbg_stage_s3 RF DCIN DCOUT DNW VSS
XCF1A RF c1 sky130_fd_pr__cap_mim_m3_1 w=31.2 l=31.2
XCF1B c1 c3 sky130_fd_pr__cap_mim_m3_2 w=31.2 l=31.2
XCF1C c3 n1 sky130_fd_pr__cap_mim_m3_1 w=31.2 l=31.2
XCF2A RF c2 sky130_fd_pr__cap_mim_m3_1 w=24.2 l=24.2
XCF2B c2 c4 sky130_fd_pr__cap_mim_m3_2 w=24.2 l=24.2
XCF2C c4 g sky130_fd_pr__cap_mim_m3_1 w=24.2 l=24.2
XCDA DCOUT d1 sky130_fd_pr__cap_mim_m3_1 w=38 l=38
XCDB d1 d2 sky130_fd_pr__cap_mim_m3_2 w=38 l=38
XCDC d2 VSS sky130_fd_pr__cap_mim_m3_1 w=38 l=38
Xcore n1 g DCIN DCOUT DNW sbg_core
.ends sbg_stage_s3
