* comparator: auto-zeroed preamplifier, StrongARM latch and SR latch
.subckt comparator Y VREF AZ STB CMP VDDI VSS

* replica of Y for the B side: same reset gate, capacitance and clamp as the sampler,
* so the reset pedestal and the leakage of Y reach both preamplifier inputs alike
XSWR YR AZ VREF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSWRP YR AZB VREF VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XAZB AZ VSS VSS VDDI VDDI AZB sky130_fd_sc_hd__inv_1
XCYR YR VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCLR VSS VDDI YR YR sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Y and YR also go to VREF from the decision on, so the last input step has settled out of the
* zeroing long before the next release
XSWD Y AZE VREF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSWDR YR AZE VREF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* input coupling, 100 fF: larger cuts the pedestal spread, smaller zeroes faster after a decision
XCA Y XA sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCB YR XB sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* bias: self-biased reference, 6 to 7 nA a branch, 12 to 14 nA into XBN1, 23 to 29 nA a side in
* XLA and XLB over the corners and VDDI 1.44 to 1.9 V (comparator_bias bench, schematic). The
* current follows the specific current of XBG1/XBG2 rather than a threshold.
* self-cascode: thick oxide needs less gate capacitance than thin for the same current, so the
* nodes settle within microseconds; L 20 is the longest bin, and a single device a side leaves
* no inner node of a series stack to float at power-up
XBG1 BX BG VDDI VDDI sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBG2 BG BG BX VDDI sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
* weak-inversion pair at 1:8: about 90 mV from VDDI to BX
XBP BP BP VDDI VDDI sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBX BM BP BX VDDI sky130_fd_pr__pfet_01v8 w=1 l=2 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1:1:1 mirror
XBNC BM BM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBNA BG BM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBNB BP BM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* output, two copies of XBP
XBO VBN BP VDDI VDDI sky130_fd_pr__pfet_01v8 w=1 l=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* load diode at the loads' length and the narrowest width: the loads carry 1.9 to 2.1 times its
* current over the corners. A series pair in its place had its inner node thrown to 4.5 V as the
* start-up lifted VBN (quasi-static channel charge), so it is one device
XBN1 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42

* start-up
* While the reference is off, BS follows VDDI through XKC and pulls BP and BG down, which drives
* every diode node past its operating point. BS is released once VBN and BM are both up, and the
* nodes fall back from the side where their diodes conduct hard, so no node waits on a few nA.
* Running, BS sits at VSS. On a slow rail the kick leaks away before it is needed (BS under 0.4 V
* on a 10 ms ramp), and the reference starts by itself: near zero current XBG1 drops almost
* nothing, so the 1:8 pair's loop gain is above one and the off state is unstable.
* XKA at L 4 keeps the start-up current in the loads to a few uA (4.1 uA peak at ff_hot)
XKA BP BS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XKG BG BS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XKR1 BS VBN BSM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XKR2 BSM BM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* XKL lifts BS by leakage while the reference is off
XKL BS VDDI VDDI VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* about 17 fF of gate against about 4 fF from BS to VSS
XKC VDDI BS VDDI VDDI sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* preamplifier side A: pfet common source, OA tied to XA while AZE is high
XPA OA XA VDDI VDDI sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLA OA VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XZNA XA AZE OA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* output offset storage: LIA held at VREF while AZL is high
XCOA OA LIA sky130_fd_pr__cap_mim_m3_1 w=3.73 l=3.73
XZLA LIA AZL VREF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XZMA LIA AZLB VREF VDDI sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* preamplifier side B: pfet common source, OB tied to XB while AZE is high
XPB OB XB VDDI VDDI sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLB OB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XZNB XB AZE OB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* output offset storage: LIB held at VREF while AZL is high
XCOB OB LIB sky130_fd_pr__cap_mim_m3_1 w=3.73 l=3.73
XZLB LIB AZL VREF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XZMB LIB AZLB VREF VDDI sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* zeroing: while AZ is high and from the decision to the end of the strobe. The latch inputs
* are released about 1 ns after XA and XB, so the jump of OA and OB at that release is stored.
XAZ AZ DONE VSS VSS VDDI VDDI AZE sky130_fd_sc_hd__or2_1
XAZD1 AZE VSS VSS VDDI VDDI AZL1 sky130_fd_sc_hd__dlygate4sd3_1
XAZD2 AZL1 VSS VSS VDDI VDDI AZL sky130_fd_sc_hd__dlygate4sd3_1
XAZLI AZL VSS VSS VDDI VDDI AZLB sky130_fd_sc_hd__inv_1

* StrongARM latch, strobed while STB is high
XST TAIL STB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSIA P LIA TAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSIB Q LIB TAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSNA LA LB P VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSNB LB LA Q VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSPA LA LB VDDI VDDI sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSPB LB LA VDDI VDDI sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* precharge
XSRA LA STB VDDI VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSRB LB STB VDDI VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSRP P STB VDDI VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSRQ Q STB VDDI VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* one identical inverter on each output, so the latch load does not depend on the last decision
XIA LA VSS VSS VDDI VDDI DA sky130_fd_sc_hd__inv_1
XIB LB VSS VSS VDDI VDDI DB sky130_fd_sc_hd__inv_1

* decision flag: high once LA and LB have split, cleared with STB
XDX DA DB VSS VSS VDDI VDDI SPLIT sky130_fd_sc_hd__xor2_1
XDN SPLIT STB VSS VSS VDDI VDDI DONE sky130_fd_sc_hd__and2_1

* SR latch and output buffer: LB falling sets CMP (Y above its reset level)
XSA DA SQB VSS VSS VDDI VDDI SQ sky130_fd_sc_hd__nor2_1
XSB DB SQ VSS VSS VDDI VDDI SQB sky130_fd_sc_hd__nor2_1
XOB SQ VSS VSS VDDI VDDI CMP sky130_fd_sc_hd__buf_1
.ends comparator
