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

## Sixth attempt: VOUT on the secant, the balance re-centred

Tightening the search to 0.1 % on VOUT's step and 5 mV on the bias nodes (so that the window
would have room) showed two more faults. At tt, from code 8's point to code 7, VOUT swung
slowly from 4.594 up to 4.696 and back to 4.645 V over twenty rounds without settling: the half
Newton step on the ladder's slope was about six times too small, since over a round the bias
nodes follow VOUT and the drift's slope against VOUT (the secant of the last two rounds, -75
mV/us per V at tt) is about a third of the ladder's (-224); the steps shrank by a sixth a
round. At ss_cold the balance was linearised at the guess's swing (0.65 V) while the chain ran
at 0.73 to 0.76 V, so the targets were off by the swing's slope times 0.1 V. Larger gains on the
gates' correction (0.6, 1.0 for 0.3) made the worst node grow at tt and ss_cold.

Fix (jiarect/operate.py): from the second round VOUT steps on the secant of drift against VOUT,
damped to 0.7, where the secant lies between an eighth and twice the ladder's slope; the stages
are settled again at the chain's swing and step where those are more than 3 % and 8 % from the
balance's centre (at most twice a search); the ss_cold guess is the chain's 4.5 V and 0.76 V.
The search stops at 0.3 % and 7 mV, and the window, where its check fails, continues the same
rounds on the whole circuit for at most three runs. Measured at code 7, 100 kOhm (this
project's find and window, the settings above, schematic): tt found in 8 rounds (VOUT 4.644 V,
worst 6.2 mV), window settled in its first run (VOUT 4.638 V, drift -0.013 %, stage 4's mid
-21 pA x 378 MOhm = 8.0 mV); ss_cold found in 12 rounds after one re-centring (VOUT 4.441 V,
worst 6.4 mV), window settled in its first run (VOUT 4.432 V, drift -0.026 %, stage 5's mid
-3.5 pA x 2.36 GOhm = 8.3 mV).

## Light loads: three attempts, out of reach by this criterion

The 1 MOhm point is needed for the light-load stress. Three attempts, each by continuation of the
settled 100 kOhm point at code 8 (schematic):
1. Through 200 and 450 kOhm with the fifth attempt's search (.ci/run of f018a1a): not found at
   200 kOhm at tt or ff_hot; ss_cold had no 100 kOhm point then.
2. The same load steps with the sixth attempt's search (.ci/run of 7b130ad): not found at 200
   kOhm in twenty rounds, at tt with mid 29 pA x 2.6 GOhm = 74 mV and at ff_hot with a gate at
   337 pA x 0.46 GOhm = 156 mV; at ss_cold the one-stage bench found no stable balance of g and
   mid at 200 kOhm's step.
3. Load steps of 1.3 (this project's find, tt, twelve rounds a step, run by hand outside CI):
   130 kOhm found in 6 rounds (VOUT 5.106 V, worst mid 14 pA x 475 MOhm = 6.8 mV), 170 kOhm
   in 11 (VOUT 5.470 V, worst gate 8 pA x 698 MOhm = 5.6 mV), 220 kOhm not found (VOUT 5.71 V,
   a gate at 30 pA x 1.27 GOhm = 37 mV after twelve rounds).

Analysis: the gap between a stage's output and its gate grows with the stage's step (0.41 V/V at
tt), so the back-to-back diode-connected devices that bias the gate sink deeper into weak
inversion as the load gets lighter, and the bias nodes' resistance to their output roughly
doubles for every 1.3 times the load: 224 MOhm at 100 kOhm, 475 at 130, 698 at 170 and 1.3 to
1.6 GOhm at 220 kOhm. Carried on to 1 MOhm that is about 100 GOhm, where a 7 mV criterion asks
for under 0.1 pA, below the device-current measure's resolution (about 1.5 pA in the onestage
bench), and where the nodes' own time constant (with about 0.5 pF on a gate) is tens of
milliseconds: the gates are then held by their history, not by a balance. The light-load
point is out of reach for the method; it needs a circuit change that keeps the gate's bias path
conductive at a 0.5 to 0.9 V step (for the review's circuit repairs). Best figure: 170 kOhm,
settled at tt. Listed under mim_stress and device_stress.

## Light loads (open); ss_cold as it was before the sixth attempt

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

## Seventh attempt: a shared correction on the gates' stalled common part

With the stacked MIMs' paths and the RF input's loads, the continuation from code 8 to code 0
at tt (search_step, .ci/run of 32f7856, schematic) did not settle in sixteen rounds. Read from
its runs' device currents (a hand script over the saved rounds), the gates' mean current over
the ten stages fell only from -34 to -16 pA over ten rounds, about a tenth a round, while their
spread about the mean and the mids' mean (within +/-3 pA) closed: the common part that the issue
of the chain above (VOUT and every output move with the gates) leaves to the stages' own small
corrections.

Fix (jiarect/operate.py, `_moves`): the gates' mean Newton step is added to every stage's
correction with gain 1.0 in rounds where it has stalled (the same sign over three rounds, each
0.75 to 1.05 of the one before); a continuation judges the stall afresh. Taken on the sign
alone (two rounds of the same sign), it settled tt's code 0 in 10 rounds but made ff_hot's
code-0 continuation swing wider (the gates' mean -299, -228, -49, +98, +438 pA) and 200 kOhm at
tt end 32.9 mV off after sixteen rounds (13.7 mV before), both swinging with VOUT, so the stall
rule. Measured with the stall rule (hand driver of this project's find, the .ci/run of 32f7856's
netlists, schematic, 100 kOhm): tt code 8 found in 8 rounds (VOUT 4.403 V), code 0 from it in 11
(VOUT 4.655 V, worst mid 6.0 mV); ff_hot code 8 in 7 rounds (VOUT 4.550 V), and code 0 from it
still swings with VOUT (28.98 mV after eleven rounds), as before. ss_cold's code-8 point swings
VOUT by +/-0.2 V over about eight rounds (the gates at 2 to 4 GOhm lag each VOUT step): not found
in twenty rounds with the sign rule (VOUT 3.935 V, a gate 65.7 mV off); the stall rule was not
run there. Still open.

## Eighth to tenth attempts: ss_cold's code-8 point (all not kept)

Runs: a hand driver of this project's `find` at ss_cold, code 8, 100 kOhm, on the netlists of a
`signoff sim` of startup at ss_cold (schematic), twenty rounds each; the unchanged search stopped
after twenty rounds at VOUT 4.128 V with a gate 23.2 mV off.

- Eighth, gates first: VOUT's step limited to 4 % x (20 mV / the worst implied shift), at least
  an eighth of it, and the secant used only once the worst shift is under 20 mV. VOUT stopped
  swinging (4.05 V at round 3, 4.007 V at round 6), but the gates did not close: the worst shift
  stayed between 30 and 60 mV for sixteen rounds, and VOUT then walked up to 4.145 V with them.
- Ninth, halving on overshoot: every later VOUT step halved each time the drift changed sign.
  VOUT held near 4.08 to 4.10 V from round 8, the gates 35 to 45 mV off after sixteen rounds.
- Tenth, the chain's cumulative step: each stage's gate correction made the sum of its own and
  every earlier stage's Newton step (and, in a second run, the mids' too). Worse at both
  corners: ss_cold swung VOUT between 3.88 and 4.29 V with a gate up to 139 mV off, and tt,
  whose code-8 point the unchanged search finds in eight rounds, swung between 4.33 and 4.61 V
  for nineteen rounds.

What the rounds show (device currents of every stage read from the eighth attempt's saved runs
with a hand script): the gates' error travels down the chain one stage a round. Stage 1's gate
read +22 pA in round 3, stage 2's +18 pA in round 4, stage 3's +19.5 pA in round 5, and so on to
stage 9 in round 13, at about the same size at each hop, each mid answering with the opposite
sign a round later; behind the front every gate is left with the same sign, growing along the
chain (-2.4 pA at stage 1 to -21.8 pA at stage 9 in round 17), while VOUT follows. So a stage's
correction puts a like error on the next stage (through their shared output node) about as
large as the one it removes, at 2 to 4 GOhm, and the stage-by-stage rounds cannot close it. The
tenth attempt assumed that coupling exact (an inverse along the chain) and overshot. What is
left to try is the chain's own Jacobian of the gates (ten tied runs of the RF path, about seven
minutes) once, used for the rounds after it. Still open.

## ss_cold's point from a closer start (kept)

The rounds above started from VOUT 4.5 V and a 0.76 V swing, an early guess, while the chain's
point at ss_cold lies near 4.0 V: the first rounds' VOUT steps of 150 to 180 mV, taken while the
gates were still far off, started the swing. Started from 4.08 V and 0.752 V (between the VOUTs
the rounds swung through) with the search itself unchanged, the same hand driver found the
code-8 point in twelve rounds (VOUT 4.002 V, worst bias node stage 6 g, 4.5 mV); tt from
4.41 V found it in seven (VOUT 4.390 V, drift +0.17 mV/us) and ff_hot from 4.55 V in eight
(4.513 V). Under `signoff sim` of startup (schematic), the search at code 3 from the same
guesses settled in ten rounds at ss_cold (4.537 V) and eight at ff_hot (4.648 V). Cause: a
start far from the point; fix: the guesses in jiarect/bench.py from settled runs. The gates'
travelling error is still there and can start again from a far start (another code or load).
