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

* preamplifier, side A: common source, zeroed by tying OA to XA while AZ is high
XMA OA XA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XZA XA AZ OA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* load: 18 pfets of L = 20 in series, gates at VSS, about 30 nA from (VDDI - Vth)^2
XLA1 ca1 VSS VDDI VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLA2 ca2 VSS ca1 VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLA3 ca3 VSS ca2 VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLA4 ca4 VSS ca3 VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLA5 ca5 VSS ca4 VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLA6 ca6 VSS ca5 VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLA7 ca7 VSS ca6 VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLA8 ca8 VSS ca7 VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLA9 ca9 VSS ca8 VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLA10 ca10 VSS ca9 VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLA11 ca11 VSS ca10 VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLA12 ca12 VSS ca11 VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLA13 ca13 VSS ca12 VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLA14 ca14 VSS ca13 VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLA15 ca15 VSS ca14 VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLA16 ca16 VSS ca15 VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLA17 ca17 VSS ca16 VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLA18 OA VSS ca17 VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
* pulled to VDDI once the latch has decided, so every zeroing starts alike
XUA OA DONEB VDDI VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* preamplifier, side B: common source, zeroed by tying OB to XB while AZ is high
XMB OB XB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XZB XB AZ OB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* load: 18 pfets of L = 20 in series, gates at VSS, about 30 nA from (VDDI - Vth)^2
XLB1 cb1 VSS VDDI VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLB2 cb2 VSS cb1 VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLB3 cb3 VSS cb2 VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLB4 cb4 VSS cb3 VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLB5 cb5 VSS cb4 VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLB6 cb6 VSS cb5 VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLB7 cb7 VSS cb6 VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLB8 cb8 VSS cb7 VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLB9 cb9 VSS cb8 VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLB10 cb10 VSS cb9 VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLB11 cb11 VSS cb10 VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLB12 cb12 VSS cb11 VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLB13 cb13 VSS cb12 VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLB14 cb14 VSS cb13 VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLB15 cb15 VSS cb14 VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLB16 cb16 VSS cb15 VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLB17 cb17 VSS cb16 VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLB18 OB VSS cb17 VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
* pulled to VDDI once the latch has decided, so every zeroing starts alike
XUB OB DONEB VDDI VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* StrongARM latch, pmos input, strobed while STB is high
XIS STB VSS VSS VDDI VDDI STBB sky130_fd_sc_hd__inv_1
XT TAIL STBB VDDI VDDI sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIA P OA TAIL VDDI sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIB Q OB TAIL VDDI sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKA LA LB P VDDI sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKB LB LA Q VDDI sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNA LA LB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNB LB LA VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* reset low while STB is low
XRA LA STBB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRB LB STBB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRP P STBB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRQ Q STBB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* decision flag, SR latch and output buffer; LA high sets CMP (Y above its reset level)
XDN LA LB VSS VSS VDDI VDDI DONEB sky130_fd_sc_hd__nor2_1
XSA LB QB VSS VSS VDDI VDDI Q sky130_fd_sc_hd__nor2_1
XSB LA Q VSS VSS VDDI VDDI QB sky130_fd_sc_hd__nor2_1
XOB Q VSS VSS VDDI VDDI CMP sky130_fd_sc_hd__buf_1
.ends comparator
