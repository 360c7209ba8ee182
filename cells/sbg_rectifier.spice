* sbg_rectifier: ten self-biased-gate stages, every deep n-well at VOUT
.subckt sbg_rectifier RFIN VOUT VSS
X1 RFIN VSS s1 VOUT VSS sbg_stage
X2 RFIN s1 s2 VOUT VSS sbg_stage
X3 RFIN s2 s3 VOUT VSS sbg_stage
X4 RFIN s3 s4 VOUT VSS sbg_stage
X5 RFIN s4 s5 VOUT VSS sbg_stage_s2
X6 RFIN s5 s6 VOUT VSS sbg_stage_s2
X7 RFIN s6 s7 VOUT VSS sbg_stage_s2
X8 RFIN s7 s8 VOUT VSS sbg_stage_s2
X9 RFIN s8 s9 VOUT VSS sbg_stage_s3
X10 RFIN s9 VOUT VOUT VSS sbg_stage_s3
* deep n-well of the ten stages to substrate
XDNW VSS VOUT sky130_fd_pr__model__parasitic__diode_ps2dn area=1500e-12 perim=160e-6

* Estimated wire loads, to go when the block is drawn. Floor plan: the ten stages in one row at
* 40 um pitch (400 um), stage 1 to stage 10, each stage's output abutting the next stage's input.
* Capacitances to substrate are the Magic extraction defaults of sky130A (area aF/um2 and
* perimeter aF/um for each metal), nominal, no corner.

* RFIN bus: metal5, 12 um x 400 um beside the row (not over the stages' MIMs), fed at its middle
* (between stages 5 and 6) from the bank and the pad: 400 x 12 um2 at 6.32 aF/um2 = 30.3 fF plus
* 824 um of edge at 38.85 aF/um = 32.0 fF; and a metal4 stub a stage to its CF1 and CF2 top
* plates, 4 um x 15 um at 8.42 aF/um2 plus 38 um at 36.68 aF/um = 1.9 fF, ten of them 19.0 fF.
* Series resistance: 200 um of 12 um metal5 at 29 mOhm/sq is 0.48 Ohm from the feed to either end,
* and about 0.08 Ohm as seen by the two halves' evenly spread loads together (a third of each
* half's end resistance, halves in parallel); the stubs 0.18 Ohm each, to one stage only. All
* are under 0.5 Ohm, so no series resistor is put in.
CBUS RFIN VSS 81.3f

* VOUT tie to every stage's deep n-well: metal2, 1 um x 400 um along the row, 400 um2 at
* 17.5 aF/um2 = 7.0 fF plus 802 um at 37.76 aF/um = 30.3 fF. The links from one stage's output to
* the next stage's input are under 10 um of metal1 (about 1 fF against the stage's own hold):
* left out.
CDNWT VOUT VSS 37.3f
.ends sbg_rectifier
