# vddi: idle rail rose above 1.90 V

Without a bleed and with only 0.5 nA of logic leakage, VDDI reached 1.907 V at ff_hot and 1.906 V
at tt, 70 C, with VDD = 1.98 V (scratch DC sweep of the rail, idle load). At sub-nA current the
native follower's Vgs is near zero or negative, so VDDI climbs to the clamped gate. A bleed from
VDDI to VSS, a mirror of the lower clamp diode (W 0.42, L 20), keeps the follower at about 15 to
35 nA; idle VDDI is now 1.81 V at every corner (benches/vddi.sp, vddi_max_v).
