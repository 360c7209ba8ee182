# Bias-node resistances from the Newton search's updated Jacobian

## Failing case

The specification (Settled figures) counts a figure only where, on every bias
node, the window's mean net current times that node's measured resistance to its stage output
implies a shift under 10 mV. Every window took that resistance from `stage.settle`, and so did
onestage's printed resistances, its stability judgment and tau. At 100 kOhm's step (0.74 V
peak, 0.465 V step) the resistances it reported differed from those of a Jacobian measured
afresh at the same settled point:

| corner | g, reported | g, fresh | mid, reported | mid, fresh |
|---|---|---|---|---|
| tt | 227 MOhm | 325 MOhm | 378 MOhm | 348 MOhm |
| ss_cold | 2.61 GOhm | 2.39 to 2.51 GOhm | 2.30 GOhm | 3.46 to 3.84 GOhm |

tt: onestage with its new fresh measurement (central differences of 10 mV about the point),
signoff sim on the commit that added it, schematic; at the light load's step the same run read
64 / 139 MOhm reported against 52 / 103 MOhm fresh, and the new row bias_res_fresh read 0.345
against its 0.1. ss_cold: hand runs of the same one-stage deck with the project's own probe at
the settled point, forward differences of 5, 10 and 20 mV (not rerun here).

## Cause

`settle` measured the Jacobian by forward differences at its first probe (20 to 130 mV from the
balance), moved it by Broyden updates along the Newton steps, and measured it again only when a
step failed to improve. At convergence it held a secant estimate from the path, not the slope at
the balance.

## Fix, and what the first fix missed

First attempt: once a point passed, measure the Jacobian there by forward differences of 10 mV
(two probes) and judge the point again on it. At tt the row then read 0.108 at 100 kOhm's step
and 0.346 at the light load's (signoff sim of onestage, schematic): a forward difference is the
slope 5 mV to one side, and the currents' curvature moves it. About the tt point at 100 kOhm's
step g's resistance read 351 MOhm forward, 303 MOhm backward and 325 MOhm central, mid's 362,
336 and 348 MOhm; at the light load's step the forward difference put g and mid 23 and 35 %
above the central figures, since the Schur complement there takes the difference of two
near-equal terms.

The fix: once a point passes on the Newton steps' matrix, `settle` measures the Jacobian about
it by central differences of 10 mV (`central_jacobian`, four probes, J = DF DX^-1 with the nodes'
measured moves) and judges the point again on it, taking more Newton steps where it does not
pass. The resistances, the stability judgment and tau come from that matrix. onestage measures
the same Jacobian once more from the settled record (`fresh_jacobian`) and prints both.

| signoff sim of onestage, schematic | tt | ss_cold |
|---|---|---|
| g / mid at 100 kOhm's step | 325 / 348 MOhm | 2.16 / 3.14 GOhm |
| five tau at 100 kOhm's step | 0.74 ms | 5.41 ms |
| g / mid at the light load's step | 52 / 101 MOhm | 214 / 436 MOhm |
| bias_res_fresh | 0 | 0 |

The fresh measurement repeats settle's last four decks with the same presets, so the two agree
exactly; the row guards the reporting, not the estimate's precision. At ss_cold the central
differences move the currents by only 3 to 8 pA against the runs' resolution of about 1.5 pA
at reltol 1e-4, so each entry carries a spread of a few tens of percent there. The gaps did not
move (113.0 and 123.2 mV at tt and ss_cold, as before).

Cost: four probes a settle instead of none at the end, and eight more in onestage; onestage took
8.4 and 7.7 minutes at tt and ss_cold under signoff sim against 5.0 before, and 5.7 to 6.2
minutes a corner in the .ci/run of 9ecdfe5.

## The operating-point search's own bound

The whole circuit's operating point is found on the RF path in rounds that stop when every bias
node's implied shift, on the same resistances, is under the search's own bound (jiarect/operate.py,
SEARCH_SHIFT_V), set a little under the window's 10 mV. That bound was 7 mV, set on the updated
matrices' resistances. On those measured about each stage's balance the gates in the chain read
238 to 299 MOhm at tt and 1.1 to 1.7 GOhm at ss_cold, and in the .ci/run of cbdb003 (schematic)
search_step's point at code 0, continued from code 8, was not found in its 16 rounds at tt (the
last eight rounds 7.0 to 13.0 mV) nor at ss_cold (8.9 to 12.5 mV), so search_step and
search_reverse, met at tt (and search_reverse at ss_cold) before, had no figure. startup at tt did
not finish within its 90 minutes in that run; coldstart, a plain deck that this change does not
touch, took 9.8 to 11.0 minutes a corner there against 7.0 to 8.2 in the .ci/run of 24498a9, so the
machine ran about a third slower than in that run.

Attempts, each with signoff sim of search_step (schematic):

1. The bound at 9 mV. tt: the code-0 point found in 8 rounds and the code-6 point in 9; the
   searches moved 1 from below (0, 1, 2) and 1 from above (6, 7, 6), creeps +32.20 and
   +12.41 mV a hold, search_budget -56.92 mV (-60.90 mV before). Kept. ss_cold: the sweep's
   best at code 2 (code 0 at 7 mV, where the code-8 point stopped two rounds later), and the
   point at code 0 not found in 16 rounds (8.25 mV at the last, with VOUT's step 17.4 mV).
2. The bound at 9 mV and 24 rounds instead of 16 from another code: at ss_cold the rounds after
   the sixteenth wandered further (VOUT from 4.599 down to 4.476 V, the gates from -6 to +17 pA
   at 1.4 GOhm, 7.5 to 23.7 mV), and the point was not found in 24. Not kept.

At ss_cold the gates of the chain stand at -6 to -9 pA over many rounds against 6.4 pA for 9 mV
at 1.4 GOhm: the search works near what the RF path's runs resolve there. search_reverse at
ss_cold stays listed until the search reaches that point.

## The whole circuit with both changes (.ci/run of 9ecdfe5, schematic)

SIGNOFF OPEN. bias_res_fresh 0, 0 and 0.0001 (tt, ss_cold, ff_hot). startup's windows passed in
one run each, their worst nodes stage 9's mid at tt (-24.5 pA x 371 MOhm = -9.1 mV), stage 1's
gate at ss_cold (5.15 pA x 1250 MOhm = 6.4 mV) and at ff_hot (189 pA x 37 MOhm = 7.1 mV);
efficiency 21.58, 20.53 and 21.39 % (21.78, 20.59 and 21.28 % in the .ci/run of 24498a9).
search_step: met at tt and now at ff_hot, where the code-0 point was found in 9 rounds; at
ss_cold its code-0 point was not found (above), so search_reverse, search_budget and search_step
have no figure there (listed).
