dvout_sampler
.subckt dvout_sampler VOUT Y VREF RST_S VDDI VSS
R1 Y VSS 1e9
R2 VREF VSS 1e9
.ends dvout_sampler
