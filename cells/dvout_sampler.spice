* dvout_sampler: samples the change of VOUT on node Y, and makes VREF
.subckt dvout_sampler VOUT Y VREF RST_S VDDI VSS

* series stack VOUT to Y: 1.2 pF each, 0.40 pF in all, a third of VOUT across each MIM. Each
* MIM is turned so that its bottom plate (c1, metal3) sits one node nearer VOUT: on VOUT it costs
* nothing, and on n1 and n2 it costs less gain than on Y (hand calculation of the divider:
* 11.5 fF on Y, n2 or n1 takes 2.2, 1.6 or 0.9 % of the gain)
XCS1 n1 VOUT sky130_fd_pr__cap_mim_m3_1 w=24.35 l=24.35
XCS2 n2 n1 sky130_fd_pr__cap_mim_m3_1 w=24.35 l=24.35
XCS3 Y n2 sky130_fd_pr__cap_mim_m3_1 w=24.35 l=24.35
* C_Y: gain 0.79 with the comparator input and the switches on Y
XCY Y VSS sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7

* Estimated bottom-plate and wire loads, to go when the sampler is drawn. Magic extraction
* defaults of sky130A, nominal. The bottom plate of a 24.35 um MIM is 24.63 um square (0.14 um
* enclosure of capm) of metal3: 606.6 um2 at 12.37 aF/um2 = 7.5 fF plus 98.5 um at 40.99 aF/um =
* 4.0 fF. XCY's bottom plate is on VSS
CBP1 n1 VSS 11.5f
CBP2 n2 VSS 11.5f
* Y to the comparator's input beside the sampler: metal2, 0.5 um x 50 um, 25 um2 at 17.5 aF/um2 =
* 0.4 fF plus 101 um at 37.76 aF/um = 3.8 fF. It stands here, not in the top, so that the
* comparator's bench, which has no top, sees it too
CYW Y VSS 4.25f

* DC path for n1 and n2: twelve diode-connected thick-oxide pfets from VOUT to VSS, each in its
* own n-well at its source, so the chain splits VOUT in thirds as the stack does. About 1 V and
* 3 nA per device at VOUT = 12 V; at a few volts it only leaks, and the stack holds the split.
XD1 d1 d1 VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XD2 d2 d2 d1 d1 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XD3 d3 d3 d2 d2 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XD4 n1 n1 d3 d3 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XD5 d5 d5 n1 n1 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XD6 d6 d6 d5 d5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XD7 d7 d7 d6 d6 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XD8 n2 n2 d7 d7 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XD9 d9 d9 n2 n2 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XD10 d10 d10 d9 d9 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XD11 d11 d11 d10 d10 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XD12 VSS VSS d11 d11 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42

* reset: Y to VREF while RST_S is high. The pfet half carries the stack's current when VOUT slews
* with Y held, which lifts VREF and leaves the nfet with little gate drive.
XSW Y RST_S VREF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSWP Y RSTB VREF VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRI RST_S VSS VSS VDDI VDDI RSTB sky130_fd_sc_hd__inv_1
* Y clamp, gate on VDDI: conducts only when VDDI is absent, holding Y near 1 V as VOUT rises;
* its source and well sit 0.9 V below the gate in operation, so it leaks nothing into Y
XCL VSS VDDI Y Y sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* VREF = VDDI/2: two diode-connected pfets, wells at their sources, about 6 nA
XR1 VREF VREF VDDI VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XR2 VSS VSS VREF VREF sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
* VREF decap, 2 pF of gate
XCR VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=8 m=3 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends dvout_sampler
