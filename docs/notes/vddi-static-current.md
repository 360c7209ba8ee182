# vddi: gate reference drew 290 to 420 nA

The first rail draft pulled the follower's gate up through one thick PMOS (W 0.42, L 20, gate at
VSS), clamped it with two thick NMOS diodes of W 1, L 4, and bled VDDI through a W 1 mirror of
the lower diode. A DC sweep of VDDI over VDD (scratch deck, loads 0.75 uA and 5 nA) drew 293 nA
at tt and 417 nA at ff_hot from VDD = 1.98 V, above the 200 nA budget: a single 20 um pull-up
passes a few hundred nA once its gate sees the whole rail, and the clamp and its mirror carry it.
Four pull-ups in series (80 um in all) and a W 0.42 bleed bring the block to 46 nA at tt and
71 nA at ff_hot (benches/vddi.sp, iq_na).
