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
.ends sbg_rectifier
