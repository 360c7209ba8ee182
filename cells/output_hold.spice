* output_hold: C_OUT, 20 pF from VOUT to VSS as three 60 pF MIMs in series, and the DC path of
* the stack's inner nodes
.subckt output_hold VOUT VSS
* three 60 pF MIMs in series keep each below 5 V at 1 MOhm. XCO2 sits under
* XCO1, whose metal4 bottom plate is XCO2's top (co1), shielded by XCO2's metal3 bottom plate (co2);
* XCO3 stands alone with its metal4 bottom plate on VSS
XCO1 VOUT co1 sky130_fd_pr__cap_mim_m3_2 w=173 l=173
XCO2 co1 co2 sky130_fd_pr__cap_mim_m3_1 w=173 l=173
XCO3 co2 VSS sky130_fd_pr__cap_mim_m3_2 w=173 l=173
* estimated loads, to go when the top is drawn (Magic extraction defaults of sky130A, nominal):
* co2 carries XCO2's metal3 bottom plate, 173.28 um square (0.14 um enclosure of capm), 30026 um2
* at 12.37 aF/um2 = 371.4 fF plus 693 um at 40.99 aF/um = 28.4 fF, and a metal3 strap to XCO3,
* 5 um x 20 um, 3.3 fF; beside XCO3's 60 pF it moves the split by under 1 %
CCO2 co2 VSS 403f
* VOUT from stage 10 to the stack beside it and on to the sampler: metal4, 4 um x 150 um, 600 um2
* at 8.42 aF/um2 = 5.1 fF plus 308 um at 36.68 aF/um = 11.3 fF
CVOUT VOUT VSS 16.3f
* DC path for co1 and co2, as the sampler's: twelve diode-connected thick-oxide pfets from VOUT to
* VSS, each in its own n-well at its source, taps after the fourth and the eighth. 1 V a device
* and 10.5 nA at VOUT = 12 V (3.2 nA ss_cold, 32 nA ff_hot); at 4.6 V only 0.4 to 1.9 pA, and the
* MIMs hold the split (DC operating point of the chain alone, kit models)
XOD1 od1 od1 VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XOD2 od2 od2 od1 od1 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XOD3 od3 od3 od2 od2 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XOD4 co1 co1 od3 od3 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XOD5 od5 od5 co1 co1 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XOD6 od6 od6 od5 od5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XOD7 od7 od7 od6 od6 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XOD8 co2 co2 od7 od7 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XOD9 od9 od9 co2 co2 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XOD10 od10 od10 od9 od9 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XOD11 od11 od11 od10 od10 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XOD12 VSS VSS od11 od11 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends output_hold
