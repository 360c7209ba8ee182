* match_bank: shunt arm of the L-match, four binary-weighted switched MIMs
.subckt match_bank RFIN D0 D1 D2 D3 VDDI VSS
* No fixed MIM: the rectifier's stage plates and the RF bus (estimated loads) and the off branches
* set the code-0 end of the span. A fixed 8.5 um MIM (about 150 fF) stood here until those loads
* were put in; they moved the best match from code 7 to code 5 (AC sweep of the RF path at tt
* with the rectifier as 250 Ohm, hand deck), and without it the best match is at code 7 again.
* Every MIM here has its top plate (c0) on RFIN: the bottom plate (c1, metal3) then sits on a
* switched plate, which VSS holds while the bit is on, and adds nothing to RFIN

* bit branches: 66 fF unit (about 60 fF net step after the off residue), switch 8 um a unit for Q near 45
XC0 RFIN p0 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
XS0 p0 D0 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XC1 RFIN p1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XS1 p1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XC2 RFIN p2 sky130_fd_pr__cap_mim_m3_1 w=11.4 l=11.4
XS2 p2 D2 VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
XC3 RFIN p3 sky130_fd_pr__cap_mim_m3_1 w=16.2 l=16.2
XS3 p3 D3 VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22

* off plates held near VDDI/2 so the switch junctions stay reverse-biased through the RF swing
XI0 D0 VSS VSS VDDI VDDI h0 sky130_fd_sc_hd__inv_1
XI1 D1 VSS VSS VDDI VDDI h1 sky130_fd_sc_hd__inv_1
XI2 D2 VSS VSS VDDI VDDI h2 sky130_fd_sc_hd__inv_1
XI3 D3 VSS VSS VDDI VDDI h3 sky130_fd_sc_hd__inv_1
* weak pass devices, thick oxide: the gate sits at VDDI while the source rides the off plate's
* RF swing, so gate to source reaches VDDI/2 + the swing (1.93 V at ff_hot in power_up with a
* 1.8 V device), past the thin oxide's rating once the swing grows. W 0.42 L 1 conducts 2.8 nA
* (tt), 0.08 nA (ss_cold) and 54 nA (ff_hot) at 50 mV from vh (18, 625 and 0.93 MOhm), against
* the plate's femtoamp leakage, and far above the off plate's RF impedance (about 12 kOhm at
* 15 fF); L 0.5 gave 112 kOhm at ff_hot, where each off plate would lose about 1.6 uW
XH0 vh h0 p0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XH1 vh h1 p1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XH2 vh h2 p2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XH3 vh h3 p3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* VDDI/2 from four stacked diodes in weak inversion, a few nA
XV1 VDDI VDDI v1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XV2 v1 v1 vh VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XV3 vh vh v3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XV4 v3 v3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
* holds vh against the charge that the pass devices return each cycle
XCVH vh VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Estimated wire and bottom-plate loads, to go when the bank is drawn. Floor plan: the five RFIN
* MIMs in one column, each bit's switch beside its plate, the RFIN feed running past them from
* the pad to the middle of the rectifier's bus. Magic extraction defaults of sky130A, nominal.

* RFIN feed: metal4, 10 um x 60 um, 600 um2 at 8.42 aF/um2 = 5.1 fF plus 140 um at 36.68 aF/um =
* 5.1 fF. 6 squares at 47 mOhm/sq is 0.28 Ohm end to end, which the rectifier's whole current
* passes (0.36 Ohm with its bus): under 0.5 Ohm, so no series resistor
CFEED RFIN VSS 10.2f

* bit plates: the MIM's metal3 bottom plate, (w + 0.28 um)^2 with the 0.14 um enclosure of capm,
* at 12.37 aF/um2 plus its edge at 40.99 aF/um, and a metal1 strap to the switch, 1 um x 10 um at
* 25.78 aF/um2 plus 22 um at 40.57 aF/um = 1.2 fF. Shorted while the bit is on; while it is off
* it adds to the switch's junction in series with the MIM
* 5.6 um MIM: plate 1.39 fF, strap 1.15 fF
CP0 p0 VSS 2.54f
* 8 um MIM: plate 2.21 fF, strap 1.15 fF
CP1 p1 VSS 3.36f
* 11.4 um MIM: plate 3.60 fF, strap 1.15 fF
CP2 p2 VSS 4.75f
* 16.2 um MIM: plate 6.06 fF, strap 1.15 fF
CP3 p3 VSS 7.21f
.ends match_bank
