# The tt search's decision at code 6

In the sign-off run of the first whole circuit, the search at tt ran 8, 9, 8, 7, 6 and returned
to 7: the comparator judged code 6 worse than 7, while that run's transistor sweep put the best
at 5, where 6 should have gained about 2 mV over 7.

Cause, as read from the runs named here (the old search was not run again). The old sweep and
search started from gates preset from a one-stage bench that read a tie current, which at
reltol 1e-4 carries the integrator's charge error: the presets sat tens of millivolts off the
chain's balance, and every gate rose by about 2.4 mV/us in the chain. VOUT therefore moved
during each 2 us hold by more than the difference between neighbouring codes, both in the sweep
(whose best code was then unreliable) and in the search's own comparison. With the bias settled
on device currents, search_step at tt (signoff sim, schematic, code 8's settled point, RF path
sweep of 0.45 us a code) gives VOUT 4.7404, 4.7415 and 4.7411 V at codes 5, 6 and 7: the best
is 6, and 7 is only 0.4 mV below it, well inside the comparator's 1.2 mV 3-sigma offset, so a
search ending at 7 is within one code of the best.

Fix: presets from the settled operating point (jiarect/operate.py), and search_step prints the
curvature of VOUT over five codes and VOUT's change over a 2 us hold in the search's own
numerics. The hold now holds the settled code-8 point at code 8, so it holds no move toward
another code's point; it still holds what is left of the point's own drift. In the .ci/run of
7b130ad (schematic): tt 0.92 mV against a curvature of 1.89 mV (0.49 a), ss_cold 2.31 mV (1.20 a),
ff_hot 1.60 mV (1.69 a), all above the plan's a/3. The point's last drift, taken over 2 us,
predicts 0.91 mV of the tt hold but misses ss_cold and ff_hot by 3.3 and 6.1 mV, so it does not
tell the numerics' creep apart and is printed only for comparison (listed as search_creep). The
search deck itself ran at trtol 1 until then (docs/notes/search-deck-trtol.md), so the tt
decision above was taken in tighter numerics than the hold's.
