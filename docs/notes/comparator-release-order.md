# comparator: latch-input switches released with the preamplifier

The switches that hold the latch inputs LIA and LIB at VREF opened on the same edge as the
switches across XA-OA and XB-OB. Opening those dumps charge on OA and OB (about 13 fF each), and the
mismatch of that jump, some 10 mV, reached LIA and LIB because their nmos switches at 0.9 V had too
little gate drive to hold them (benches/comparator.sp at tt, mismatch seeds 1 and 5). This gave
5 mV sigma at the latch input before the hold had even begun.

The latch-input switches are now transmission gates released two delay cells (about 1 ns) after
the preamplifier, so the jump on OA and OB is stored on the coupling capacitors. The spread at the
latch input just after the release fell to under 2 mV sigma, and the sampled offset to 0.29 mV
sigma (8 samples, tt).
