# Rectifier: the self-biased gate at light load

## What was run

The `onestage` bench (`signoff sim signoff/jiarect.toml onestage --corner C`, schematic of
sbg_stage, sbg_stage_s2 and sbg_stage_s3, ngspice 45, sky130A) at tt, ss_cold and ff_hot, on the
stage as it was (the bias devices M1 to M6) and on the stage with the light-load bleed below; both
with the bench as it now is, so the two columns share every numeric setting. The bench now also
takes the stage to the light load: an RF swing of 0.87 V peak (0.74 V at 100 kOhm, raised 17 %, as
the match's phasor algebra gives for half the input conductance), and the step at which the
stage's own DC output current meets its share of the load, ten equal stages into 1 MOhm (VOUT / 1
MOhm with VOUT = 10 x step), found by regula falsi over settled one-stage points. There it settles
g and mid, judges the balance from the Jacobian of the two node currents (stable when both
eigenvalues of C^-1 J have negative real parts), and gives each node's resistance to the stage
output, the capacitances, tau and five tau against the search's wait, the gmin test and the
largest terminal pair of the stage's own 1.8 V devices (the stress bench's pair measure, over the
run's last 100 RF cycles). A missing or unstable balance fails the run.

The comparisons of the 100 kOhm balance in the last section are hand runs of the same one-stage
deck with a tighter settle (each node's implied shift under 1 mV, and the remaining Newton step
added to the gate and, along the probes' own slope, to the stage current), since the bench's
settle (5 mV or 1.5 pA) leaves about 2 mV on the gap and 2 % on the stage current from run to run.

## The failing case

The stage as it was, at its light-load point (bench figures):

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| step, VOUT | 0.807 V, 8.07 V | 0.791 V, 7.91 V | 0.772 V, 7.72 V |
| gap, mid above DCOUT | 255 mV, +148 mV | 282 mV, +115 mV | 230 mV, +151 mV |
| gate / mid resistance to DCOUT | 1.83 / 2.30 GOhm | 5.87 / 15.0 GOhm | 117 / 121 MOhm |
| tau, five tau | 816 us, 4.08 ms | 2.90 ms, 14.5 ms | 47 us, 0.24 ms |
| gap change, gmin 1e-12 to 1e-15 | 3.9 mV | 29.6 mV | 0.1 mV |
| stable | yes | yes | yes |

The balance was stable wherever it was asked for (also at ss_cold with a 0.64 V step and a 0.82 V
peak, about 200 kOhm's point: 3.9 GOhm, hand run); it was slow, and at ss_cold it was set by the
simulator's gmin (30 mV between 1e-12 and 1e-15). The light load's step is 0.77 to 0.81 V (VOUT
7.7 to 8.1 V, the low end of the 7 to 12 V expected), so the gate reached 6 GOhm at ss_cold, not
the 100 GOhm that a doubling every 1.3 times the load gave; five tau was still 14.5 ms against 3.3
ms (a fifth of the 16,384-cycle wait).

## Cause

The gate is held by a loop: M5 lets charge from node 1's peaks into g, M3 clips g's peaks into
mid, and M6 returns it to DCOUT. Both nodes' conductance to DCOUT is that loop's current over a
few tens of millivolts. All the bias devices sit in the p-well at DCIN, and their sources (g at
DCIN + step - gap, mid at DCIN + step + about 0.15 V) rise with the step, so body effect raises
their thresholds as the load gets lighter. At ss_cold the loop carried 7 pA at 100 kOhm and 2 to 4
pA at the light load's step (device currents of the settled runs), where the simulator's gmin
across each junction on mid (0.64 pA at 1e-12) is of the same size.

## What was tried first (hand runs, not kept)

- M6 in a p-well of its own at DCOUT: at the light step the gate came down to 2.8 GOhm (ss_cold),
  but at 100 kOhm mid fell by 40 to 50 mV and the gap grew by 22 mV (stage current -18 % at tt).
- M5 wider (W 4): the gate's 100 kOhm gap was restored with M6 at DCOUT, but the stage current
  fell 3.4 % at tt, about 1.5 uA of it from M5's larger gate and drain on node 1 (some 10 fF). The
  stage current moves 0.4 to 0.5 uA per mV of the gate (1 % is 0.9 to 1.3 mV), so the devices on g
  and node 1 were left alone.
- A diode from DCOUT to g: it rectifies g's 0.6 V swing and put the gate 0.24 V above DCOUT.
- A high-threshold pfet from mid to DCIN, gate at DCIN (W 0.42, L 20): with its n-well at mid its
  gate and well put some 20 fF on mid, whose ripple M6 rectifies (10 fF alone on mid raised mid by
  26 to 30 mV and the gap by 0.8 to 2.5 mV); with its n-well at DCOUT its body sat 0.18 V forward
  and it leaked 2 pA (ss_cold) to 17 pA (tt) at 100 kOhm, 30 % of the loop.
- One thick nfet from mid to DCIN, gate at DCOUT (W 0.42, L 20): right at the light load (the gate
  at 25 MOhm at 0.8 V), but it leaked 13 to 25 % of the loop at 100 kOhm: stage current -1.2 to
  -2.8 %.

## Fix

A light-load bleed from mid to DCIN in sbg_core (all three variants): four thick nfets in series
(nfet_g5v0d10v5, W 0.42, L 20 each, the longest the model bins allow), every gate at DCOUT, in
M2's p-well at DCIN. It opens with the stage's own step, about a decade per 0.1 V: at the light
step it sinks 0.1 nA (ss_cold) to 2 nA (ff_hot) from mid, M3 clips g harder, and the loop carries
that current; at 100 kOhm's step it sinks 0.3 pA (ss_cold, plus the 0.64 pA of gmin across its top
drain) to 26 pA (ff_hot), 3 to 6 % of the loop. Four in series cut the single device's leak
fourfold. Only the top drain (under 0.5 fF) is on mid; nothing is added on g, node 1 or RF. The
gates add about 40 fF from DCOUT to DCIN a stage (an AC run at tt), beside the stage's roughly 1
pF hold to VSS.

The bleed's inner nodes sit under the gates' overlap with DCOUT, and a run started under uic threw
them hundreds of millivolts off in its first step, even with .ic at their DC values. So every one-
stage run now starts from an operating point with g, mid and node 1 held at their presets. The
capacitance run's tie steps moved from 0.2 to 0.5 us, where the gate's capacitance no longer moves
with the start (422 fF at 0.2 us, 451 to 452 fF at 0.5, 1.0 and 1.5 us, tt). Today's figures of
that run (504 fF and tau = 120 us at tt) came from a start under uic.

## Figures (onestage, bench as it now is)

At 100 kOhm's step (0.465 V, 0.74 V peak), the stage as it was / with the bleed:

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| gap | 112.7 / 113.0 mV | 121.5 / 123.2 mV | 108.9 / 109.2 mV |
| gap change, gmin 1e-12 to 1e-15 | 0.1 / 0.1 mV | 3.4 / 4.9 mV | 3.4 / 3.0 mV |
| mid above DCOUT | 179.5 / 179.8 mV | 175.9 / 174.1 mV | 166.8 / 168.0 mV |
| gate / mid resistance | 227 / 379, 227 / 378 MOhm | 2.66 / 2.51, 2.61 / 2.30 GOhm | 23 / 39, 22 / 38 MOhm |
| gate capacitance | 452 / 451 fF | 499 / 496 fF | 403 / 403 fF |
| tau, five tau | 104 us, 0.52 ms / the same | 1.34 ms, 6.72 ms / 1.31 ms, 6.54 ms | 9.2 us, 0.05 ms / the same |
| stable | yes / yes | yes / yes | yes / yes |
| stage current | 55.63 / 55.47 uA | 38.10 / 37.44 uA | 76.65 / 76.53 uA |
| largest pair, 1.8 V devices | 1.168 / 1.168 V | 1.175 / 1.176 V | 1.149 / 1.150 V (M2, DCIN to node 1) |

At the light load (0.87 V peak, ten stages into 1 MOhm), with the bleed:

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| step, VOUT, stage current | 0.756 V, 7.56 V, 7.53 uA | 0.746 V, 7.46 V, 7.44 uA | 0.763 V, 7.63 V, 7.55 uA |
| gap, mid above DCOUT | 321.5 mV, -9.0 mV | 323.2 mV, -6.4 mV | 309.1 mV, +5.9 mV |
| Jacobian d(I_g, I_mid)/d(g, mid), pA/V | -31711, 14907; 15555, -14510 | -10478, 2153; 3798, -3200 | -116490, 55376; 54447, -55195 |
| rates of C^-1 J | -3.5e4, -1.5e6 1/s | -1.6e4, -3.0e5 1/s | -1.6e5, -6.0e6 1/s |
| stable | yes | yes | yes |
| gate / mid resistance | 63.6 / 138.9 MOhm | 126 / 413 MOhm | 16.2 / 34.1 MOhm |
| gate / mid capacitance | 436 / 10.2 fF | 484 / 10.8 fF | 388 / 9.4 fF |
| tau, five tau | 28 us, 0.14 ms | 62 us, 0.31 ms | 6.4 us, 0.03 ms |
| gap change, gmin 1e-12 to 1e-15 | 0.3 mV | 0.7 mV | 0.1 mV |
| largest pair, 1.8 V devices | 1.258 V (M3, DCIN to g) | 1.339 V (M2, DCIN to node 1) | 1.269 V (M3, DCIN to g) |

Between the two loads at ss_cold (hand runs, the swing taken linearly from 0.74 to 0.87 V): the
gate reads 2.1, 2.3, 1.4 and 0.56 GOhm at steps of 0.52, 0.58, 0.64 and 0.70 V, every one a stable
balance. The stage's own pairs stay at or under 1.34 V at the light load, so they do not call the
output limiter forward.

## The 100 kOhm balance, settled tighter (hand runs)

| | tt | ss_cold | ss_cold, gmin 1e-15 | ff_hot |
|---|---|---|---|---|
| gap, as it was / with the bleed | 115.2 / 115.9 mV | 122.8 / 124.3 mV | 118.0 / 118.5 mV | 105.5 / 106.2 mV |
| stage current | 54.48 / 54.16 uA (-0.6 %) | 37.62 / 37.04 uA (-1.5 %) | 39.44 / 39.25 uA (-0.5 %) | 78.21 / 77.89 uA (-0.4 %) |

## Not met

- Settling at 100 kOhm, ss_cold: five tau is 6.5 to 6.7 ms with or without the bleed, against 3.3
  ms (a fifth of the 16,384 cycles the search waited). The bleed does not change it, by design: at
  100 kOhm the loop's current is set by M5 at the gate's balance, and a larger M5 or M3 costs the
  stage current through their capacitance on node 1 and g. The bench prints the wait the corner
  needs: 32,768 cycles at ss_cold (4,096 at tt, 256 at ff_hot), which holds 6.54 ms against
  6.55 ms with no margin; at gmin 1e-15 the gate reads about 3.1 GOhm (hand run), five tau about
  7.7 ms, which needs 65,536 cycles (65.5 ms). The search logic's wait is now 65,536 cycles, and
  onestage's row bias_settle_wait reads 1 at ss_cold (signoff sim after that change). The 780 us
  and 1.4 GOhm of the .ci/run of bc42964 came from a Jacobian at the currents' resolution;
  repeated settles of either stage read 2.1 to 2.7 GOhm.
- Stage current at 100 kOhm, ss_cold: -1.5 % (tight settle; -1.7 % bench to bench) against 1 %.
  Two thirds of it is the simulator's gmin across the bleed's top drain (0.64 V to the p-well at
  DCIN); at gmin 1e-15 it is -0.5 %. Any device from mid down to DCIN adds that junction.
- VOUT at the light load falls from 8.07, 7.91 and 7.72 V to 7.56, 7.46 and 7.63 V (the gate holds
  back 40 to 80 mV more), and the gap on the datasheet curve at a 0.8 V step now shows the bleed
  (0.476 V at tt, 0.501 V at ss_cold, 0.453 V at ff_hot).
- The whole-circuit benches that search or settle (startup, stress, search_step) were not run on
  the new stage. The bleed is shut at their 100 kOhm steps, but its 40 fF a stage from DCOUT to
  DCIN is new in the chain, and the one-stage balances that their operating-point search takes now
  start from an operating point too. coldstart at tt (signoff sim) gives 0.645 us to 1 V against
  0.646 us without the bleed, and took 6.2 CPU-minutes against 5.6: the 40 devices add about an
  eighth to the rectifier's equations, so every whole-circuit and RF-path bench pays a tenth or
  more a simulated microsecond.
- onestage takes about 3.5 CPU-minutes a corner (tt, ss_cold and ff_hot alike), from about 2.
