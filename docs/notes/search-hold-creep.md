# The search's hold creep: what it is made of, and four attempts

A point settled on the RF path crept over a 2 us hold in the whole circuit by -2.37, -9.56 and
-0.70 mV at tt, ss_cold and ff_hot (search_step's hold, .ci/run of 80fb120), against a
curvature a of 1.46, 1.47 and 1.00 mV over five codes. A search's first decision compares VOUT
over one hold, so a creep above a third of a can flip it.

All runs below are hand runs of a scratch command bench under `signoff sim` (schematic, code 8,
100 kOhm): the reset code's point found by the project's own `operate.find`, then held 2.2 us
from its presets, VOUT read as its mean over 100 RF cycles every 0.2 us. The creep quoted is
twice VOUT's change over the hold's second half (1.0 to 2.0 us), as search_step now reads it
from its own wait. Every run shows a dip of 0.6 to 1.7 mV over the first 0.4 to 0.6 us from the
presets, which no decision sees; it is left out that way.

## Attempt 1: numerics (no change kept)

tt, the point of commit df3f006, the same presets each time:

| deck | numerics | creep a hold | CPU-s a simulated us |
|---|---|---|---|
| RF path | 20 ps, reltol 1e-4 (the point's own) | +1.42 mV | 82 |
| RF path | 40 ps, trtol 7 (the search's) | +1.21 mV | 54 |
| whole circuit | 20 ps, reltol 1e-4 | +3.06 mV | 174 |
| whole circuit | 40 ps, trtol 7 | -0.93 mV | 134 |
| whole circuit | 30 ps, trtol 7 | +0.45 mV | 181 |
| whole circuit | 40 ps, trtol 7, gear | +1.80 mV | 275 |
| whole circuit | 40 ps, trtol 7, reltol 1e-5 | +2.60 mV | 490 |

The CPU times are of runs beside four to seven others on 8 cores. The finer numerics (20 ps, or
reltol 1e-5) agree on a creep near +2.6 to +3.1 mV, so the point is not settled in the whole
circuit; the search's 40 ps numerics add about -3.5 mV a hold of their own. With the RF path's
rail fixed (attempt 2), 30 ps read +0.49 mV at tt but +3.55 mV at ff_hot, and 20 ps +3.44 and
+3.68 mV: no step limit holds every corner under a third of a, a finer one costs 1.1 to 1.4 times as
much a microsecond, and reltol 1e-5 3.7 times. The search's numerics stay at 40 ps and trtol 7.

## Attempt 2: the RF path's rail and the bank's plates (taken out again, see below)

The RF path found its points with the bank's rail at a fixed 1.75 V and the off plates and the
bank's hold node preset at 0.875 V, while the whole circuit's VDDI comes from the `vddi` block:
1.44 V at ss_cold. The whole circuit then started its off plates 0.15 V high, and the hold node,
behind some 100 MOhm, relaxed over microseconds, pulling the bank's capacitance and VOUT with it.

The change tried: the RF-path deck (jiarect/operate.py, core_body) carried the `vddi` block on
the corner's control rail and the code lines at its level, and no deck preset the bank's plates;
the DC operating point set them at the deck's own VDDI. Creep of the whole circuit at the search's
numerics, each point found anew on the new deck:

| corner | before | after | RF path, after |
|---|---|---|---|
| tt | -0.93 mV | -0.89 mV | -0.32 mV |
| ss_cold | -8.76 mV | -2.15 mV | -1.46 mV |
| ff_hot | +0.41 mV | +1.33 mV | +2.51 mV |

ss_cold's creep fell by four times. The whole circuit still reads 0.6 to 1.2 mV a hold below the
RF path at every corner, so the RF path is not yet a deck "with the same loads".

## Attempt 3: last rounds on the whole circuit (not kept)

Rounds of 1.2 us of the whole circuit in the search's numerics, VOUT's drift read over the last
220 cycles (after the dip), VOUT stepped on a third of the point's ladder slope and the stages
moved as in the window, until the drift fell under 0.15 mV/us, at most three rounds:

| corner | rounds, drift after | creep a hold after | CPU minutes |
|---|---|---|---|
| tt | 2: -0.38, +0.12 mV/us | -0.48 mV (0.33 a) | 4.7 |
| ss_cold | 3: -1.38, -1.27, -0.83 mV/us | -3.13 mV | 7.2 |

At tt the presets taken from the whole circuit's own end state removed the dip, and the creep
halved. At ss_cold VOUT was stepped down by 47 mV while its drift hardly moved (a secant of about
0.004 per us, a time constant near 240 us): the drift there is not VOUT's own relaxation but the
slow bias nodes' (mid's time constant there is tens of microseconds) or the integrator's charge
error on gates of 0.6 to 2 GOhm, which no VOUT step settles, and VOUT then fell faster later in
the hold. The rounds cost 5 to 7 CPU-minutes a point, two points a search_step corner, so they
were taken out again.

## The comparator's latch

The whole circuit's operating point holds the comparator's SR latch half-way (notes:
stress-rail-latch), and VDDI then stands about 100 mV low through the wait and recovers over
tens of microseconds after the first strobe. With the latch preset to a defined state, the same points crept by -1.44, -2.85 and +1.13 mV at tt, ss_cold
and ff_hot (against -0.89, -2.15 and +1.33 mV with the latch free): the free latch's low rail
had hidden part of the creep, not caused it.

## Attempt 2, second part: the RF path's rail where the whole circuit holds it

The `vddi` block alone on the bank stands about 55 mV above the whole circuit's VDDI at tt,
since the rest of the whole circuit draws about 90 nA from its follower (notes:
stress-rail-latch), and at code 0, where all four off plates hang on the rail's half, that was
enough: search_step at tt (signoff sim, commit 69e9b93's bench with the block in the RF path and
the latch free) found the code-0 point on the RF path and then read VOUT rising through the whole
circuit's wait by 13.6 mV/us, a creep of +27.5 mV a hold, while VDDI rose from 1.57 to 1.63 V.
The RF path's deck then held its rail at the whole circuit's own VDDI, read once a process from
the whole circuit's operating point with the RF off and the latch set (1.6605, 1.4922 and
1.7717 V at tt, ss_cold and ff_hot). The code-0 point found anew from the
code-8 one then crept by +1.17 mV a hold at tt (0.80 a) and +0.47 mV at ss_cold (0.32 a), the
latch set in both.

## What the .ci/run with attempt 2 showed, and why it was taken out

A .ci/run on a clean clone of 48ea070 carried attempt 2 whole (the rail at the whole circuit's
own VDDI, the bank's nodes unpreset, the latch preset in every whole-circuit run). There the
search decks themselves, with the logic in d_cosim, crept far more than the decks with the
logic as sources had: search_step at tt read +26.07 mV a hold from code 0 and +13.24 mV from
code 6, and startup from code 3 +19.50 mV at ss_cold and +16.77 mV at ff_hot. Hand runs of that
run's own code-0 search deck (tt, 2.2 us): with its first step at 10 ps instead of 10 ns it crept
+26.10 mV, so the transient's first step is not the cause; with the logic replaced by the bench's
sources and the same presets, VOUT stayed within 2 mV (4.6493, 4.6475, 4.6481 V at 0.25, 1.1
and 2.1 us) against 4.6517, 4.6573 and 4.6704 V with the logic. In the logic's deck VREF starts
at 0.698 V and climbs (0.706, 0.712 V) while the sources' deck holds it at 0.830 V, half of
VDDI, probably because the sampler's reset line is not yet high in that deck's operating point,
so that Y is left away from VREF there and shares its charge with VREF's decap once the reset
closes, which VREF's nanoampere divider makes up over tens of microseconds (the operating point's
reset line was not read). Y's own coupling through the
sampler's 0.4 pF into C_OUT accounts for well under a millivolt of VOUT; what carries the rest
is not found yet (the bank's bit-3 plate falls 3 mV in the logic's deck and rises 2 mV in the
sources', VDDI stands 5 mV apart). At ss_cold the search from code 0
then ended on its trial step: VOUT rose 18.7 mV over the trial's hold, yet the comparator's
output stayed low, with VDDI at 1.489 V and the latch preset, so search_step printed no step
where the row had been met. The landing keeps the RF path's fixed rail, its bank presets and a
free latch as in the runs that met the row, and the note keeps the measurements. With it out
(signoff sim of search_step at d43ccf1, ss_cold and ff_hot), the searches from code 0 moved 0, 1,
2 toward the best again, and still crept +30.25 and +26.46 mV a hold over their waits: the large
creep is the search deck's own, with or without the rail change.

## The search deck's start state, and what the creep is made of (fourth attempt)

Hand runs of scratch decks under signoff's tt environment (schematic, code 8, 100 kOhm), all from
one code-8 point found by `operate.find` in the hand runs of attempt 1, VOUT read as its mean over
0.1 us. Found and mended in the benches (jiarect/search.py, jiarect/bench.py):

- d_cosim's outputs stand low at the operating point and take the reset state only at the
  logic's 1 ns power-up pulse. The search deck's operating point therefore had the bank at code 0
  and the sampler's reset and auto-zero open: Y stood at 0.389 V, away from VREF (0.777 V), and
  shared its charge with VREF's decap once the reset closed (0.682 V at 5 ns, 0.644 V at 50 ns):
  this is the 130 mV low VREF of the .ci/run of 48ea070. The bank's hold node started at
  0.687 V at 5 ns against 0.806 V in the deck with sources. The search deck now holds every
  line at the reset state of its start code through the operating point, by 1 Ohm switches from
  the bench's levels that open at 3 ns; VREF, Y, vh and the plates then follow the deck with
  sources to 0.1 mV.
- The comparator's latch, free in the search decks and the windows, held VDDI at 1.554 V at the
  operating point, from where it climbed to 1.617 V over 1.5 us in both decks. It is now preset
  in every whole-circuit deck that starts from presets (bench.LATCH); VDDI then stands at 1.6605 V
  from the start.

Neither changed the creep. VOUT's change over 1.5 us:

| deck (logic side of the lines) | latch free | latch set |
|---|---|---|
| sources, 1 kOhm from the rail's level | -2.54 mV | -2.58 mV |
| the same with a dummy XSPICE bridge on VDD | | -2.58 mV |
| d_cosim, as landed | +5.89 mV | |
| d_cosim, lines held through the operating point | +9.00 mV | +9.27 mV |
| sources, every line from a kit buf_1 on VDDI (no d_cosim) | | +9.59 mV |

So the d_cosim bridge does nothing of itself; how the drivers' inputs are fed does. Over 1.0 us,
with only bit 3's line (the bit that is on) fed from a buf_1 VOUT rose 5.22 mV, against -2.30 mV
with all seven fed through 1 kOhm, +0.48 mV with bits 0 to 2 from buf_1 and +0.09 mV with the
sampler's three lines. In that run every stage's gate rose 14 to 16 mV more than with sources
and stage 1's mid fell 18 mV, while bit 3's gate line carried the same 22 mVpp ripple to
0.1 mV and VDDI stood 0.35 mV apart. Tighter numerics shrink the difference: over 0.5 us it is
3.48 mV at reltol 1e-4, 1.40 mV with gear and 0.95 mV at reltol 1e-5. The chain's bias balance
(tens of pA on gates of 0.6 to 2 GOhm) lies below what the solver resolves at reltol 1e-4 under
milliamperes of RF current, and a change that moves no node by 0.1 mV moves that error.

The search from code 8 at tt (4.5 us, the search's numerics) read a creep of +13.78 mV a hold and
a trial change of +2.44 mV with the start state mended, against +14.18 and +2.04 mV as landed;
trtol 14 read +16.19 and +6.50 mV. Against a curvature near 1 to 1.5 mV, a creep under a third
of it needs numerics near reltol 1e-5 in the search decks (attempt 1: +2.6 mV a hold there),
3.7 to 4.5 times the cost a microsecond, which CI's budget has no room for. search_creep stays
listed.

## Where it stands

search_step reads the creep from each search's own wait, and search_creep is a row of the
project's own; it stays listed with the figures of the last .ci/run, after four attempts. What
is left to try: the search decks at reltol 1e-5 once the whole circuit is cheaper a microsecond
(or its searches shorter, with the span centred), and the bias nodes' own slow modes in the
chain, which the chain's rounds do not measure.
