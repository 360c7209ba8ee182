# Operating point of the ten-stage chain

The whole circuit's settled point is found on the RF path alone (bank, rectifier, output hold)
in rounds of 0.4 us runs from presets, judged by the bias nodes' own device currents
(jiarect.bias) and VOUT's drift. All runs below are at tt, code 8, 100 kOhm, schematic, 0 dBm.

## Cause of the difficulty

In the chain a stage's output answers to its own gate: a stage whose gate is raised pumps harder
and takes a larger share of VOUT from the stages beside it. Measured in the chain with VOUT held
through a 5 kOhm tie and every bias node through its own tie, dI_g/dg of stage 5 was
-1.04 pA/mV, against -5.9 to -7.3 pA/mV for the stage alone with its output held. A Newton step
on a gate through the one-stage Jacobian is therefore mostly undone by the stage's own output
within the next run, while a common move of all gates (with VOUT) meets the full one-stage
stiffness. The one-stage bench also misses what the chain adds: with every stage preset at the
one-stage balance, mid read -95 to -110 pA in stages 3 to 9 (the ripple of the stage outputs on
mid's diodes is one difference; the one-stage bench holds DCIN and DCOUT at DC).

## Attempts

1. Every stage's (g, mid) by its own Newton step through the one-stage Jacobian, with VOUT and
   the common bias level from two extra runs a round (VOUT scaled with the ladder, all bias
   nodes raised 10 mV), untied: the worst implied shift wandered between 7 and 17 mV over six
   rounds and VOUT over-stepped by about a factor of two; with the slopes kept from the first
   round, mid of stages 1 to 3 stayed at -27 to -50 pA (-11 to -20 mV) for twelve rounds while
   the gaps crept (the cause above).
2. Each stage moved toward the one-stage balance at its own measured step and the chain's swing
   (the balance from two more one-stage settles, linear in step and swing), no current term:
   VOUT converged; the worst node stayed at 10 to 15 mV (mid of stage 2, about -30 pA).
3. As 2, with each round's Newton step from the chain's currents added to a per-stage correction
   on both nodes (gain 0.5): the gates of stages 1 to 5 ran away, +52 to +290 pA over twelve
   rounds.
4. Tied runs (VOUT through 5 kOhm, every bias node through 200 kOhm or 1 MOhm), which read the
   currents at exactly the preset point (settled within 0.6 us, within 2 pA at 0.4 us): a
   Jacobian made of stage 5's columns moved along the chain diverged with or without Broyden
   updates; a full Jacobian from 21 tied runs (about 6 CPU-minutes) diverged under Newton steps
   and made no progress in five Levenberg-Marquardt rounds. The residuals moved with the bias
   nodes far more than with VOUT, and a soft direction (VOUT and the gates together) made the
   steps hundreds of millivolts.
5. As 2, with the per-stage correction on mid alone (gain 0.5): stable; VOUT converged to
   4.615 V with a drift of -1 mV/us after eleven rounds, and the worst node was g of stage 1 at
   +47 to +52 pA (10.5 to 11.6 mV), the only stage whose input is at ground.

What the search now does is attempt 5 with a correction on g of gain 0.3 as well (see
jiarect/operate.py, `_moves`); its figures are those of the benches that use it.

## ss_cold and light loads (open)

In the .ci/run of this landing the search converged at tt (100 kOhm, worst node 8.6 mV after six
rounds) and at ff_hot, where the bias nodes are leaky (gate 29 MOhm, mid 37 MOhm in the
onestage bench), but not at ss_cold. There the onestage bench gives the gate 1.4 GOhm and mid
5.5 GOhm at its own point, and at the chain's swing (0.73 to 0.76 V) mid's resistance to its
output is about 11 GOhm: mid's current of -80 to +136 pA implies hundreds of millivolts, and
the relaxation toward the one-stage balance, whose slope against the step is steep there
(+0.97 V/V), walked VOUT down from 5.17 to 4.64 V over fourteen rounds without settling the
mids. At 10 mV the criterion asks for under 1 pA on mid at 0 C, about the resolution of the
runs. At 200 kOhm (on the way to 1 MOhm) the search did not settle at tt or ff_hot either: the
gates of the middle stages went nanoamps off their balance. Both stay open: the bias divider's
mid is the node to make less resistive at cold (a circuit change for the review's repairs),
and the light-load point needs the search to hold at a larger step.
