# Whole circuit: what a simulated microsecond costs, and where

All runs: commit df3f006 (branch profile), tt, schematic, ngspice 45, one thread each, at most
three at once on a machine shared with other runs. The decks are built by hand scripts from
jiarect's own deck functions (operate.core_body, operate.whole_body, search.run's deck) with the
header and cell netlist of a `signoff sim` of a scratch profiling bench. Presets: stages settled
at the tt guess (`operate.settle_stages(0.742, 0.441)`, `preset.ladder(4.41)`), code 8, 100 kOhm,
the search's numerics (reltol 1e-4, trap, 40 ps step limit, trtol 7, xtrtol 7 with d_cosim).
The scripts and decks stayed in build/profile and are not committed.

## Cost of each configuration, 0.2 us from the presets

| configuration | equations | time points (accepted + rejected) | points a us | Newton iterations | CPU-s, transient | CPU-s a simulated us | instructions a point |
|---|---|---|---|---|---|---|---|
| RF path (bank, rectifier, output hold) | 1,086 | 7,136 (5,807 + 1,329) | 35,700 | 25,687 | 9.9 | 50 | 6.7 M |
| whole circuit, logic as sources | 2,152 | 7,141 (5,808 + 1,333) | 35,700 | 25,229 | 21.0 | 105 | 13.3 M |
| whole circuit, logic in d_cosim | 2,301 | 7,167 (5,841 + 1,326) | 35,800 | 23,884 | 22.5 | 112 | 13.5 M |

CPU-s are from the first runs, on a quiet machine. The same d_cosim deck took 22.7 to 34.5 s in
later runs, as other runs came and went, so no gain under about 15 % can be read from CPU time.
Instructions a point are callgrind counts (valgrind) between runs to 10 ns and to 40 ns, which
do not depend on load. The search deck from reset to 4.6 us (code history 8, 9, 8) took 637 CPU-s
under load: 35,250 points and 2.3 CPU-minutes a simulated microsecond. Of a point's time in the
d_cosim deck, 68 % is device evaluation, 17 % factoring, 6 % solving and 3 % the truncation test.

## Each block's share

One block removed at a time from the d_cosim deck (its outputs held by ideal sources), callgrind
instructions a Newton iteration, 10 to 40 ns:

| removed | MOS | equations | share of an iteration |
|---|---|---|---|
| comparator (58 of its MOS in kit cells) | 99 | 541 | 24.3 % |
| the top's seven buf_2 drivers | 42 | 210 | 10.1 % |
| the bench's seven buf_1 line buffers | 28 | 147 | 6.7 % |
| rail and reset | 22 | 121 | 6.6 % |
| sampler | 20 | 111 | 5.0 % |
| clock input | 8 | 42 | 1.9 % |
| bridges and d_cosim (lines held by sources) | 0 | 0 | 0.0 % |
| everything but the RF path | 219 | 1,215 | 53.7 % |

Every block costs about 10,000 instructions a MOS an iteration, so the cost of a point follows
the device count (399 MOS in the d_cosim deck, 180 in the RF path). Iterations a point moved by up
to 8 % with blocks removed (3.35 in the full deck, 3.56 with the drivers as ideal sources,
3.61 in the RF path).

## What sets the steps

No block does: every configuration takes the same points, 31.7 accepted an RF cycle. In 0.2 us,
42 % of the accepted steps sit at the 40 ps limit, 34 % at 30 to 40 ps, 22 % at 20 to 30 ps, and
18.5 % of all points are rejected by the truncation test; the limit alone would give 5,000 points,
so the truncation test adds 43 %. Breakpoints add almost nothing: steps under 5 ps come only at
the start, the bridges' first edges and the clock's corners; moving the clock's edge out of the
window removed 41 points of 7,167 in the d_cosim deck and none in the deck with sources; in the
4.6 us run the 9 clock edges and 4 logic events added 171 accepted points of 132,923 (0.13 %).

## Step limit and trtol

d_cosim deck, 0.4 us; VOUT's mean over the last 100 RF cycles against the 40 ps, trtol 7 run:

| step limit, ps | trtol | accepted | rejected | points a us | iterations | against 40 ps, trtol 7 | VOUT change |
|---|---|---|---|---|---|---|---|
| 40 | 7 | 11,626 | 2,623 | 35,600 | 47,414 | | |
| 50 | 7 | 10,799 | 3,816 | 36,500 | 48,919 | +3 % | -0.24 mV |
| 60 | 7 | 10,694 | 4,228 | 37,300 | 50,450 | +6 % | -0.74 mV |
| 30 | 7 | 14,132 | 1,212 | 38,400 | 49,045 | +3 % | -0.40 mV |
| 35 | 7 | 12,494 | 1,838 | 35,800 | 46,855 | -1 % | +0.05 mV |
| 40 | 10 | 10,481 | 1,154 | 29,100 | 39,456 | -17 % | -0.38 mV |
| 40 | 14 | 10,095 | 224 | 25,800 | 35,334 | -25 % | -0.12 mV |
| 40 | 20 | 10,022 | 4 | 25,100 | 34,505 | -27 % | -0.11 mV |
| 60 | 10 | 8,839 | 3,447 | 30,700 | 42,637 | -10 % | -1.02 mV |

A longer step limit costs more, since the truncation test rejects more steps; trtol is the lever.
For scale: 0.5 fF more on the logic's inputs moved VOUT by -0.10 mV, and reltol 1e-5 against
1e-4 by -1.26 mV (0.4 us, RF delayed 5 ns). The search deck ran from reset to 4.6 us at trtol 10
and 14 without a stop at the edges of 2.108, 3.108, 3.608 and 4.108 us (trtol 20 had stopped at
the first of them, notes: search-deck-trtol), with the same codes 8, 9, 8 and decision; y - vref
before the strobe at 3.108 us read -11.17 and -11.18 mV against -13.10 mV, and iterations fell
16 % and 24 %. Whether the search may run so is for the hold test to judge; jiarect/search.py is
unchanged.

## First cut: tried, not taken

- Bench line buffers buf_1 to inv_1, the lines inverted before the bridge: 14 MOS fewer and
  3.2 % fewer instructions an iteration, but 2 to 3 % more iterations (0.4 us), so 1 to 2 % a
  point at best, too little to see in CPU time. It also moved the whole circuit. With the lines
  inverted by d_inverter gates, VOUT's mean moved -1.04 mV after 0.4 us (code 8) and -0.25 mV at
  reltol 1e-5; with an inverted bridge (out_low above out_high, which gives steps, not 1 ns
  edges), -0.71 mV after 0.4 us and -20 mV after 4.6 us of the search from reset, where y - vref
  before the strobe at 3.108 us read -20.06 against -13.10 mV (same codes and decision). A dummy
  inv_1 on VDDI, 1 nA drawn from VDDI, or a 0.1 mV dip of VDDI at the start moved VOUT by
  0.05 mV at most. Part of the move comes from the lines' first edges, 0.2 ns later with the
  d_inverter gates: until bit 3 turns on, its pass device pulls the bank's vh from its 0.875 V
  preset toward p3's 0 V at about 38 mV/ns (vh settles near 0.59 V at code 8, where VDDI is 1.55
  to 1.58 V, not the 1.75 V the preset assumes). The rest was not traced: at code 0, where vh
  does not move, VOUT still moved -1.6 mV after 0.4 us.
- The top's drivers as buf_1 (deck with sources, 0.4 us): at code 7 the off switch of bit 3 has
  260 mVpp on its gate against 119 mVpp, and reflection and input power move by 0.02 dB and
  0.03 %: the bank changes. The phase drivers alone (6 MOS, about 1.5 %) keep their ripple, but four
  benches (comparator, power, comparator_bias, sampler_stress) stand in buf_2 for them.
- Breakpoints: under 0.2 % of the points. Saved vectors: the search deck saves nine; the 243
  vectors of a window (jiarect/operate.py) cost 4.9 % a point against four.

So nothing is committed in cells/ or benches/lib/. Kit cells beside the RF path can give at most a
few per cent; 1.5 times needs trtol (up to 25 % fewer iterations) and fewer devices, the
comparator's above all (24 % of an iteration).

Not run: ss_cold and ff_hot, any extracted view, the hold test, signoff's benches after a change,
and the bypass option beyond a 10 ns probe.

## Numerics, second look (hand runs at tt, code 8, one point)

- The whole circuit's steps are set by the truncation test, not the step limit: 29,000 points a
  simulated microsecond at 40 ps, 27,000 at 60 and at 80 ps, each of those 8 to 10 % slower
  (more iterations a point). No gain from a longer limit.
- trtol 14 in the search deck: 22 % less time (460 against 589 s for 4.5 us of search from code
  8), the same codes, but the trial step's change +6.50 against +2.44 mV and the creep +16.19
  against +13.78 mV a hold. The searches' decisions already sit at the solver's resolution
  (notes: search-hold-creep), so their numerics stay at trtol 7.
- The RF path at 40 ps and trtol 7 against 20 ps (0.4 us from the same point): drift -2.33
  against -2.30 mV/us, VOUT 0.1 mV apart, the swing 0.4 mV, every bias node's current within
  1.5 pA, in 30 % less time. At trtol 14 the gates' currents moved 3 pA and the drift
  0.6 mV/us. operate.COARSE (the points' rounds, the sweeps, the windows) ran at 40 ps and trtol
  7 in a .ci/run on a clean clone of fd14b3f: search_step's code-0 point at ff_hot was then not
  found in 16 rounds (stage 5's gate +12.9 mV at the end, the gates' currents swinging by about
  +/-350 pA on 31 to 33 MOhm from round to round, VOUT wandering 80 mV), where the landing's
  20 ps had found it, and the run folders' times did not show the gain beside eight other runs
  (startup at tt 64 minutes against 56, its whole-circuit search unchanged). Taken out again:
  COARSE stays at 20 ps.
