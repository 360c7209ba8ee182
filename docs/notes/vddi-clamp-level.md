# vddi: gate clamp too low at ff_hot

With the current cut to tens of nA, the L 4 clamp diodes sat in deep subthreshold and held the
follower's gate at 1.51 V at ff_hot, VDD = 1.98 V; VDDI fell to 1.32 V at VDD = 1.62 V with
0.75 uA of load (same scratch DC sweep, ff_hot), 20 mV above the 1.30 V floor before any droop.
The clamp must sit near 1.8 V at ff_hot and rise above VDD at ss_cold, so it only limits the high
corner. Clamp devices of L 20 raise it to 1.78 V at ff_hot and 1.90 V at ss_cold at VDD = 1.98 V;
the follower widened from W 20 to W 40 keeps its Vgs at 0.18 V or less at 0.75 uA
(benches/sweeps/gmid_rail_follower.sp). VDDI now spans 1.44 to 1.81 V over the three corners.
