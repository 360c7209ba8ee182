# Output hold: inner nodes of the MIM stack had no DC path

C_OUT is three 60 pF MIMs in series from VOUT to VSS (nodes co1 and co2), so that none carries
more than 5 V at 1 MOhm. Nothing but the capacitors touched co1 and co2, so their DC level was
set only by the benches' presets in simulation, and by the MIMs' unmodelled leakage in silicon.
At 1 MOhm (VOUT 9 to 12 V) a 2:1 leakage ratio between the MIMs would put 6 to 8 V across one of
them (the plan's review, finding L5).

The stack now has the same DC path as the sampler's: twelve diode-connected thick-oxide p-channel
devices (W 0.42 um, L 8 um), each in its own n-well at its source, from VOUT to VSS with co1 after
the fourth and co2 after the eighth. A DC operating point of the chain alone (hand deck, kit
models at each corner) gave:

| VOUT | tt, 27 C | ss, 0 C | ff, 70 C | co1 / VOUT, co2 / VOUT |
|---|---|---|---|---|
| 4.6 V | 0.44 pA | 0.39 pA | 1.9 pA | 0.6667, 0.3334 (tt) |
| 9 V | 0.14 nA | 0.02 nA | 1.1 nA | 0.6667, 0.3333 |
| 12 V | 10.5 nA | 3.2 nA | 32 nA | 0.6667, 0.3333 |

At the 100 kOhm point the chain only leaks and the MIMs hold the split, at 12 V it draws under
0.3 % of the 12 uA load current. The RF benches preset co1, co2 and the chain's inner nodes at
the even split (twelfths of VOUT). The same lines stand in the RF path that the operating-point
search runs alone. Not run: `stress` (its `vmim_v` at 1 MOhm still has no settled point).
