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
8.4 and 7.7 minutes at tt and ss_cold against 5.0 before.
