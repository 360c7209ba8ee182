# Benches: the corner's rail and the cold-start inductance

Two bench faults, found by reading the generated decks, not by a failed figure.

- Every command bench built its sources with a control rail of 1.8 V at every corner: the bench
  set-up's default was a constant, so the ss_cold (1.62 V) and ff_hot (1.98 V) runs of startup,
  stress and search_step drove the drivers, the comparator and the internal rail from 1.8 V. The
  default now reads the corner's rail from SIGNOFF_VDD. The operating points at code 8 quoted
  before this change for ss_cold and ff_hot came from runs at 1.8 V.
- benches/coldstart.sp kept an external inductor of 18.5 nH (and its Q 8 loss, 13.3 Ohm) after
  the match moved to 14.5 nH, so the cold-start row was measured on a mistuned match. It now has
  14.5 nH and 10.42 Ohm, as the command benches, and stops at 2.1 us (the row's limit is 2 us).
- Found in the .ci/run that followed: with the rail following the corner, the benches' own logic
  sources (code bits, RST_S, AZ, STB, when the logic is not in d_cosim) also stand at the corner's
  VDD, so at ff_hot they put 1.98 V on the kit buffers' inputs, where the logic runs from VDDI
  (at most 1.81 V). The stress bench reads that as 1.98 V on the drivers. Not fixed yet: the
  sources should stand at the logic's rail.
