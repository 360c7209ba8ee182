# comparator bench: CPU time per mismatch sample

benches/comparator.sp ran 11 transients per sample, each 4.95 us at a 0.5 ns step limit, so at
least 9,900 points (about 10,300 with the edges). That was about 9.5 CPU-s per transient and
89 CPU-s per sample on this machine (signoff sim, tt, samples 1-3: 268 s user in all). A sign-off run
in CI had taken about 5 minutes a sample under load. Hand runs with two at once took 102-103 s. The bracket took three runs
(0, +25 mV, -25 mV of source step) and the bisection took eight more, from 9.8 mV of dVOUT down
to 0.038 mV.

What changed (cells, phases, timeline and printed figures are unchanged):
- Step limit 10 ns in place of 0.5 ns (`tran 0.5n 4.95u 0 10n`). This gives about 1,100 points
  per run, because the truncation test still shortens the steps at the phase edges. At 20 ns the
  decisions were the same, but the run was only about 10% faster, so 10 ns was kept.
- Bracket: the no-input run (which also gives droop and energy) is one end. The other end is one
  run of 5.1 mV of source step (2 mV of dVOUT, 5 sigma) on the opposite side. If that run gives
  the no-input decision too, the deck retries at the old 25 mV and the narrow step becomes the
  near end. If the bracket still does not hold both decisions, or the bisection does not close
  within 12 runs at 0.05 mV, the deck prints no offset, as before.
- Gain: (dVOUT at the far end minus dVOUT with no input) / step. With no input, VOUT moves by
  about -20 uV over the hold (the sampler's reset kick through the stack). The old gain, taken at
  +25 mV, was off by 0.2% from this. Taken at +/-5.1 mV it would have been off by +/-1%.
- The result is 8 transients per sample (1 + 1 + 6 bisections), ending at 0.031 mV.

CPU per sample, after: 10.5 s (signoff sim, tt, samples 1-3: 31.6 s user in all), 12.0 s for the
no-mismatch run, and 10.6-12.7 s by hand. The widening path, forced with a 0.01 mV narrow step,
took 15.4 s (10 runs).

Offsets, mV. Old: build/signoff/cmpbench.old (samples 1-3) and cmpbench.nom (--samples 0).
New: cmpbench.new and cmpbench.newnom. Each comes from its own signoff sim at tt with the same
fixed seeds.

| sample | old deck | new deck | new - old |
|---|---|---|---|
| no mismatch | 0.0573 | 0.0469 | -0.010 |
| 1 | 0.2866 | 0.2655 | -0.021 |
| 2 | 0.2484 | 0.2656 | +0.017 |
| 3 | -0.0955 | -0.0781 | +0.017 |

The differences are within the two decks' end intervals (0.038 and 0.031 mV). The new deck run
by hand at 0.5 ns gave the same four offsets to every digit, so every decision matched. A hand
bisection down to 0.002 mV put the threshold at 0.0595 mV (no mismatch) at both 0.5 ns and 10 ns,
and for sample 2 at 0.2510 mV at 0.5 ns and 0.2529 mV at 10 ns. The step limit therefore moves
the threshold by under 0.005 mV. droop_mv moved by at most 0.0002 and e_step_pj by under 0.5%
(for example 0.6792 to 0.6770 with no mismatch).
