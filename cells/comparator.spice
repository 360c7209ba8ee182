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

* bias, 15 nA: 36 pfets of L 20 in series with their gates at VSS, so the current follows
* (VDDI - Vth)^2 rather than an exponential; the chain's nodes never move
XL1 cb1 VSS VDDI VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XL2 cb2 VSS cb1 VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XL3 cb3 VSS cb2 VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XL4 cb4 VSS cb3 VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XL5 cb5 VSS cb4 VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XL6 cb6 VSS cb5 VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XL7 cb7 VSS cb6 VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XL8 cb8 VSS cb7 VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XL9 cb9 VSS cb8 VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XL10 cb10 VSS cb9 VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XL11 cb11 VSS cb10 VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XL12 cb12 VSS cb11 VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XL13 cb13 VSS cb12 VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XL14 cb14 VSS cb13 VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XL15 cb15 VSS cb14 VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XL16 cb16 VSS cb15 VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XL17 cb17 VSS cb16 VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XL18 cb18 VSS cb17 VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XL19 cb19 VSS cb18 VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XL20 cb20 VSS cb19 VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XL21 cb21 VSS cb20 VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XL22 cb22 VSS cb21 VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XL23 cb23 VSS cb22 VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XL24 cb24 VSS cb23 VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XL25 cb25 VSS cb24 VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XL26 cb26 VSS cb25 VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XL27 cb27 VSS cb26 VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XL28 cb28 VSS cb27 VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XL29 cb29 VSS cb28 VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XL30 cb30 VSS cb29 VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XL31 cb31 VSS cb30 VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XL32 cb32 VSS cb31 VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XL33 cb33 VSS cb32 VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XL34 cb34 VSS cb33 VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XL35 cb35 VSS cb34 VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XL36 VBN VSS cb35 VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
* diode twice the loads' length: 30 nA per side
XBN1 VBN VBN BN1 VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBN2 BN1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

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
