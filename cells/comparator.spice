* comparator: auto-zeroed preamplifier, StrongARM latch and SR latch
.subckt comparator Y VREF AZ STB CMP VDDI VSS

* replica of the sampled node, reset with AZ: same switch, capacitance and clamp as Y,
* so the reset pedestal and the leakage of Y appear on both preamplifier inputs
XSWR YR AZ VREF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCYR YR VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCLR VSS VDDI YR YR sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* input coupling
XCA Y XA sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCB YR XB sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* bias: 18 pfets of L = 20 in series, gates at VSS, so the current follows (VDDI - Vth)^2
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
XL18 VBN VSS cb17 VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBN VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

* preamplifier, side A: common source, zeroed by tying OA to XA while AZ is high
XPA OA XA VDDI VDDI sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLA OA VGN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XZA XA AZE OA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* preamplifier, side B: common source, zeroed by tying OB to XB while AZ is high
XPB OB XB VDDI VDDI sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLB OB VGN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XZB XB AZE OB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* common-mode feedback: the load gates sit at VBN while AZ is high, then follow the mean of OA and OB
XZG VGN AZE VBN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCGA OA VGN sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCGB OB VGN sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* StrongARM latch, pmos input, strobed while STB is high; outputs reset low
XIS STB VSS VSS VDDI VDDI STBB sky130_fd_sc_hd__inv_1
XST TAIL STBB VDDI VDDI sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* input pair sized for matching: about 2 mV of Vth spread each
XSIA P OA TAIL VDDI sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSIB Q OB TAIL VDDI sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSPA LA LB P VDDI sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSPB LB LA Q VDDI sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSNA LA LB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSNB LB LA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* outputs reset low while STB is low; P and Q are not reset, so the reset only pulls OA and OB down
XSRA LA STBB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSRB LB STBB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* decision flag: high once LA and LB have split, cleared with STB; zeroing starts with it
XDX LA LB VSS VSS VDDI VDDI SPLIT sky130_fd_sc_hd__xor2_1
XDN SPLIT STB VSS VSS VDDI VDDI DONE sky130_fd_sc_hd__and2_1
XAZ AZ DONE VSS VSS VDDI VDDI AZE sky130_fd_sc_hd__or2_1

* SR latch and output buffer; LA rising sets CMP (Y above its reset level)
XSA LB SQB VSS VSS VDDI VDDI SQ sky130_fd_sc_hd__nor2_1
XSB LA SQ VSS VSS VDDI VDDI SQB sky130_fd_sc_hd__nor2_1
XOB SQ VSS VSS VDDI VDDI CMP sky130_fd_sc_hd__buf_1
.ends comparator
