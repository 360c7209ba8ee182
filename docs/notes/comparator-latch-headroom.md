# comparator: pmos latch inputs off at the preamplifier's common mode

With the latch driven directly by the preamplifier outputs (about VDDI - 0.85 V), a pmos
StrongARM of pfet_01v8 at L 0.3 had only 0.8 V of gate drive and ran in weak inversion: in
benches/comparator.sp at tt, CMP came out 1 for both +10 mV and -10 mV of dVOUT. Low-Vt input
devices made it decide, but their Vth spread (10.9 mV um) put the sampled offset at 1.15 mV sigma
(4 mismatch samples, tt).

The latch inputs are now coupled through 25 fF MIMs and held at VREF while the preamplifier zeroes,
so the latch sits at its own operating point. The latch is an nmos StrongARM with W 2, L 1 input
devices (2.4 mV of Vth spread each).
