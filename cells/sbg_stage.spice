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
* light-load bleed, mid to DCIN, every gate at DCOUT so that it opens with the stage's own step
* (about a decade per 0.1 V). At the 1 MOhm step (0.75 V) it sinks 0.1 nA (ss_cold) to 2 nA
* (ff_hot) from mid: M3 then clips g harder and the loop n1-M5-g-M3-mid carries that current,
* where without it the loop fell to a few pA (its devices' thresholds rise with the step, their
* p-well being at DCIN), and g settles through 16 to 130 MOhm instead of 1 to 5 GOhm. At 100 kOhm's
* step (0.47 V) it sinks 0.3 pA (ss_cold) to 26 pA (ff_hot), 3 to 6 % of that loop, so the
* balance there moves under 1 mV. Thick oxide for its 0.8 V threshold; four in series, each the
* longest the model bins allow (W 0.42, L 20), to cut that leak fourfold. Only the top drain
* (under 0.5 fF) is on mid, nothing on g, n1 or RF; the gates add about 40 fF from DCOUT to
* DCIN. In M2's p-well at DCIN.
XM7 mid DCOUT sk1 DCIN sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM8 sk1 DCOUT sk2 DCIN sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM9 sk2 DCOUT sk3 DCIN sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM10 sk3 DCOUT DCIN DCIN sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends sbg_core

* MIM terminals: the kit's first terminal (c0) is the top plate and the second (c1) the bottom
* plate (metal3 under capm in m3_1, metal4 under cap2m in m3_2), so each MIM is turned to put its
* bottom plate on RF, VSS or DCOUT where that is free. The kit's MIM model has no capacitance to
* substrate: CB* are estimated wire loads for the bottom plates that face the substrate (metal3,
* plate = capm + 0.2 um a side, 12.37 aF/um2 and 40.99 aF/um from the kit's Magic extraction
* rules); they go when the block is drawn. A metal4 plate over an m3_1 is shielded and gets none.
* CW* are the n-wells of the pseudo-resistors' outer devices on the coupling stacks' inner nodes,
* which follow RF: about 12 um2 of well (0.42 x 8 um device, 0.33 um enclosure, its tap) at the
* kit's 91.6 aF/um2 well-to-substrate junction, taken at 0 V. Its leakage (4.2 aA/um2) is left out.

* stages 1 to 4: n1 and DCOUT stay below 5 V at 1 MOhm, so single MIMs
.subckt sbg_stage RF DCIN DCOUT DNW VSS
* CF1 about 10x node 1's load; CF2 about 4x the pump's gate, so the gate swings 0.8 of RF
XCF1 n1 RF sky130_fd_pr__cap_mim_m3_1 w=18 l=18
XCF2 g RF sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* output hold to VSS; a hold against DCIN couples each stage's ripple into the next
XCD DCOUT VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* estimated wire loads: bottom plates of CF1 (18.4 um square) and CF2 (14.4 um square)
CB1 RF VSS 7.2f
CB2 RF VSS 4.9f
Xcore n1 g DCIN DCOUT DNW sbg_core
.ends sbg_stage

* DC paths of the stacks' inner nodes. The hold stack is split by a chain of diode-connected
* thick-oxide pfets, four a segment in one n-well at the segment's top: the body effect of the
* lower three lets four devices hold 4.8 V at 0.25 nA (tt), where four in wells of their own would
* pass about 30 nA. Equal segments split DCOUT equally, whatever the split inside a segment.
* At VOUT 4.6 V (100 kOhm) the chains only leak, and no MIM can pass 5 V there.
* Each coupling stack's inner node carries nearly the whole RF swing, so it is fed from its hold
* tap through a symmetric pseudo-resistor (two diode-connected thick pfets back to back, each in
* its own well at its outer node): the same on either side, so it draws no mean current from a
* swing whose two halves are alike, and its middle node sees half the swing. L 8 um: an L 1 um
* pair, 5 to 9 fF less on RF a stage, fed enough of the swing's unlike halves into the lower hold
* tap of stage 10 to move it 16 mV at ff_hot (onestage).

* stages 5 to 8: up to 10 V DC at 1 MOhm, two MIMs in series (m3_1 under m3_2), each twice the area
.subckt sbg_stage_s2 RF DCIN DCOUT DNW VSS
XCF1A c1 RF sky130_fd_pr__cap_mim_m3_1 w=25.5 l=25.5
XCF1B n1 c1 sky130_fd_pr__cap_mim_m3_2 w=25.5 l=25.5
XCF2A c2 RF sky130_fd_pr__cap_mim_m3_1 w=19.8 l=19.8
XCF2B g c2 sky130_fd_pr__cap_mim_m3_2 w=19.8 l=19.8
XCDA DCOUT d1 sky130_fd_pr__cap_mim_m3_2 w=31 l=31
XCDB d1 VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31
* estimated wire loads: bottom plates of CF1A (25.9 um square) and CF2A (20.2 um square)
CB1 RF VSS 12.5f
CB2 RF VSS 8.4f
* hold chain: d1 at DCOUT/2
XK1 k1 k1 DCOUT DCOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK2 k2 k2 k1 DCOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK3 k3 k3 k2 DCOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK4 d1 d1 k3 DCOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK5 k4 k4 d1 d1 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK6 k5 k5 k4 d1 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK7 k6 k6 k5 d1 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK8 VSS VSS k6 d1 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
* c1 and c2 from d1
XP1 p1 p1 d1 d1 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP2 p1 p1 c1 c1 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP3 p2 p2 d1 d1 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP4 p2 p2 c2 c2 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
* estimated n-well loads of XP2 and XP4, whose wells carry the RF on c1 and c2
CW1 c1 VSS 1.1f
CW2 c2 VSS 1.1f
Xcore n1 g DCIN DCOUT DNW sbg_core
.ends sbg_stage_s2

* stages 9 and 10: up to 13 V DC, three MIMs in series, each three times the area. Only two MIM
* layers exist, so one MIM of each stack stands alone: CF1C and CF2C with the bottom plate on the
* inner node (it costs less there than on n1 or g), CDA with it on DCOUT.
.subckt sbg_stage_s3 RF DCIN DCOUT DNW VSS
XCF1A c1 RF sky130_fd_pr__cap_mim_m3_1 w=31.2 l=31.2
XCF1B c3 c1 sky130_fd_pr__cap_mim_m3_2 w=31.2 l=31.2
XCF1C n1 c3 sky130_fd_pr__cap_mim_m3_1 w=31.2 l=31.2
XCF2A c2 RF sky130_fd_pr__cap_mim_m3_1 w=24.2 l=24.2
XCF2B c4 c2 sky130_fd_pr__cap_mim_m3_2 w=24.2 l=24.2
XCF2C g c4 sky130_fd_pr__cap_mim_m3_1 w=24.2 l=24.2
XCDA d1 DCOUT sky130_fd_pr__cap_mim_m3_1 w=38 l=38
XCDB d1 d2 sky130_fd_pr__cap_mim_m3_2 w=38 l=38
XCDC d2 VSS sky130_fd_pr__cap_mim_m3_1 w=38 l=38
* estimated wire loads: bottom plates of CF1A and CF1C (31.6 um square), CF2A and CF2C
* (24.6 um square), CDA (38.4 um square)
CB1 RF VSS 17.5f
CB2 c3 VSS 17.5f
CB3 RF VSS 11.5f
CB4 c4 VSS 11.5f
CB5 DCOUT VSS 24.5f
* hold chain: d1 at 2/3 and d2 at 1/3 of DCOUT
XK1 k1 k1 DCOUT DCOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK2 k2 k2 k1 DCOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK3 k3 k3 k2 DCOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK4 d1 d1 k3 DCOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK5 k4 k4 d1 d1 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK6 k5 k5 k4 d1 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK7 k6 k6 k5 d1 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK8 d2 d2 k6 d1 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK9 k7 k7 d2 d2 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK10 k8 k8 k7 d2 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK11 k9 k9 k8 d2 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK12 VSS VSS k9 d2 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
* c1 and c2 from d2, c3 and c4 from d1
XP1 p1 p1 d2 d2 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP2 p1 p1 c1 c1 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP3 p2 p2 d2 d2 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP4 p2 p2 c2 c2 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP5 p3 p3 d1 d1 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP6 p3 p3 c3 c3 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP7 p4 p4 d1 d1 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP8 p4 p4 c4 c4 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
* estimated n-well loads of XP2, XP4, XP6 and XP8
CW1 c1 VSS 1.1f
CW2 c2 VSS 1.1f
CW3 c3 VSS 1.1f
CW4 c4 VSS 1.1f
Xcore n1 g DCIN DCOUT DNW sbg_core
.ends sbg_stage_s3
