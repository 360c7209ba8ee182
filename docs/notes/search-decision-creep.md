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
curvature of VOUT over five codes (1.51 mV at tt) and VOUT's change over a 2 us hold in the
search's own deck and numerics (0.60 mV at tt, 0.40 of the curvature, against the plan's 1/3).
That hold starts from code 8's settled point at code 6, so it holds VOUT's own move toward code
6's point as well as the numerics' creep; the two are not yet told apart (listed).
