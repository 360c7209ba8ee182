# The search deck ran at a quarter of its intended step

The whole circuit's search from reset cost about 4.4 CPU-minutes a simulated microsecond in the
.ci/run of f018a1a (startup at tt: 47 minutes for 10.1 us), against about 1.1 for the same deck
with the logic replaced by sources. The difference was in the number of time points, not in the
devices: 0.3 us from the same presets at tt took 33 300 points with the logic in d_cosim and
7 500 with sources, and 7 500 again with the logic present but the comparator removed.

Cause: ngspice lowers trtol to 1 in any deck that holds an XSPICE 'A' device (its log says
"Reducing trtol to 1 for xspice 'A' devices") unless the control variable xtrtol is set, so the
search deck's `.options trtol=20` was overridden and the steps fell to about 12 ps. A single
adc_bridge on the clock was enough to show it.

Fix (jiarect/search.py): `set xtrtol=20`, and the run fails unless ngspice's log confirms the
override. The search deck now runs in the numerics that search_step's hold (a deck with sources)
runs in: 0.3 us from presets at tt took 20 s against 80 s, and the search from reset at tt
took 10 minutes under signoff.

## Later: trtol 20 stopped the search at the first clock edge

With the stacked MIMs' DC paths, the estimated wire loads and the new comparator bias in the
whole circuit, the search from reset at tt (startup, schematic) stopped at the logic's first
clock edges (2.108 us, or 3.108 us with other variants of the bridge) with "timestep too small;
trouble with node a.xlogic.aout#branch_1_0". The same stop came with the earlier comparator,
the earlier sampler, the earlier bank, the earlier output hold or the earlier bridge (hand runs
of the saved deck to 3.3 us, one block swapped back at a time), so no single block caused it. The
same deck ran past both edges with trtol 7 (ngspice's default) or with method=gear at trtol 20,
at the same speed. The search numerics are now trtol 7 and xtrtol 7, for the search, for
search_step's hold and for stress's whole-circuit states alike; trapezoidal integration stays,
since gear damps the match's resonance.
