# Rectifier: DC paths for the stacked MIMs of stages 5 to 10

Stages 5 to 8 (sbg_stage_s2) and 9 to 10 (sbg_stage_s3) put two or three MIMs in series wherever
a capacitor's DC can pass the kit's 5 V model range at the light load: the coupling stacks CF1
(RF to node 1) and CF2 (RF to the gate g), and the hold stack CD (DCOUT to VSS). Their inner nodes
had no DC path at all. Every bench set their split by a preset, and in silicon it would be set by
MIM leakage that the kit does not model, so nothing held a MIM under 5 V once VOUT reached 7 to
12 V at 1 MOhm. A path ending on g or on node 1 is no cure: g is held by tens of picoamps through
about a gigaohm, so a few nanoamps drawn from it pull it volts off its balance.

## The paths

Each hold stack is split by a chain of diode-connected thick-oxide pfets (pfet_g5v0d10v5,
W 0.42 um, L 20 um), four a segment, one segment across each hold MIM. The four devices of a
segment share one n-well at the segment's top, so the body effect of the lower three lets the
segment stand 4.8 V at about 0.25 nA (tt). The segments are alike and carry the same current, so
they split DCOUT equally, whatever the split inside a segment.

Each inner node of a coupling stack is fed from a hold tap at the same fraction of DCOUT (d1 in
the two-MIM stage; d2 for the lower and d1 for the upper nodes in the three-MIM stage) through a
pseudo-resistor: two diode-connected thick pfets (L 8 um) back to back, each in its own well at
its outer node. The coupling node carries nearly the whole RF swing (0.72 of 0.74 V peak at tt),
and the pseudo-resistor is the same seen from either end, so two alike halves of the swing draw
no mean current through it. Nothing of the paths touches g or node 1.

Equal MIMs in series split a step of DCOUT equally, the same split that the chain sets, so a
change of VOUT does not wait for the paths. The paths only hold the split against leakage, and
they may be slow: with the RF off the coupling nodes see about 2 TOhm and the hold taps 0.1 to
0.2 TOhm at the 100 kOhm operating point (onestage, tt).

The benches preset every added node where the paths put it (jiarect/stage.py, stack_presets):
taps at equal fractions of DCOUT, the chain's inner nodes from a DC sweep of one segment at the
corner, each coupling node and the middle of its pseudo-resistor at its tap.

## Loads on RF

Each MIM is turned so that its bottom plate, which faces the substrate, sits on RF, VSS or DCOUT
where it can, and never on g or node 1. The kit's MIM model has no bottom-plate capacitance, so
estimated loads (CB*) stand in for them until the block is drawn. The pseudo-resistors' wells on
the coupling nodes add about 1.1 fF each (CW*).

| stages | on RF | on inner nodes that follow RF | a stage |
|---|---|---|---|
| 1 to 4 | 7.2 + 4.9 fF | | 12.1 fF |
| 5 to 8 | 12.5 + 8.4 fF | 2 x 1.1 fF (c1, c2) | 23.1 fF |
| 9 and 10 | 17.5 + 11.5 fF | 17.5 + 11.5 fF (c3, c4), 4 x 1.1 fF | 62.4 fF |

That is 190 fF straight on RFIN and 76 fF on inner nodes that swing with 0.95 to 0.97 of it,
about 0.26 pF in all, or four to five of the bank's 60 fF steps. The best code will move down by
about that much until the bank's fixed MIM gives the same back. CB5 (24.5 fF on DCOUT of stages 9
and 10) does not load RF.

## Figures

onestage on the schematic at commit aaccc82: the single stage at 0.74 V peak and a 0.465 V step,
the stacked variants at the top of the ladder (stage 8 and stage 10, deep n-well at VOUT
4.65 V), and every stacked stage at VOUT 12 V with the RF off.

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| gap, stage 8 (two MIMs) / stage 10 (three MIMs) | 115.5 / 117.0 mV | 120.9 / 120.8 mV | 106.3 / 110.0 mV | shown |
| largest added-node shift, stage 8 / stage 10 | 0.86 / 0.96 mV | 0.28 / 0.35 mV | 3.62 / 3.89 mV | 10 mV |
| coupling node's resistance with the RF on | 1.3 to 1.4 TOhm | 1.9 TOhm | 0.14 to 0.18 TOhm | |
| middle nodes' balance from their preset | 30 to 32 mV | 33 to 35 mV | 3 to 7 mV | |
| largest DC across one MIM, stage 8 / stage 10 | 1.86 / 1.55 V | 1.86 / 1.55 V | 1.86 / 1.55 V | 5.0 V |
| largest DC across one MIM at VOUT 12 V | 4.80 V | 4.80 V | 4.80 V | 5.0 V |
| chains' current at VOUT 12 V, all six stages | 0.28 nA | 0.04 nA | 2.08 nA | |
| bench wall time, one run alone on the machine | 1.7 min | 2.1 min | 1.9 min | |

Before the paths, the bench took 0.9, 1.0 and 0.8 minutes (README, bench times).

A coupling node and the middle node of its pseudo-resistor are read as a pair, as g and mid
are: three probes (at the presets, the middle nodes moved by 30 mV, the coupling nodes moved by
10 mV) give their Jacobian with the RF on, and its Newton step is the coupling node's implied
shift. The middle nodes hold a few femtofarads against the coupling nodes' picofarads, so they
settle first. The hold chains' nodes carry no swing, and their shift is their current with the
feeds at balance times their resistance with the RF off. Node 1's swing is clamped at its troughs
and g's is clipped at its peaks, so the two halves of c1's swing are not quite alike, nor are
c2's, and the two sit a fraction of a millivolt (ff_hot: about 3 mV) to either side of the tap.

At VOUT 12 V the widest MIM is a hold or lower coupling MIM of stage 8, at DCOUT / 2 = 4.8 V. Node
1 and g of every stacked stage sit between DCIN and DCOUT, so no upper coupling MIM can pass
that either. The two-MIM stage 8 reaches 5.0 V at VOUT 12.5 V.

The well-to-substrate leakage of the chains and pseudo-resistors (4.2 aA/um2 at tt) is left out. It
is well under the chains' current in stages 8 to 10, where the MIMs come near 5 V. At ss_cold the
chains of stages 5 and 6 pass only attoamps to femtoamps at VOUT 12 V, so unmodelled leakage could
skew their split by some hundreds of millivolts, which their 3 and 3.6 V segments can take. MIM
leakage is not modelled by the kit. Equal MIMs at equal voltage leak alike, so only their mismatch
acts on the split.

## A shift read on the wrong resistance

The first runs read a coupling node's shift as its current times its resistance with the RF off,
taken as the larger and so the safer one. At ff_hot that failed the bench: c1 of stage 8 read
-25.5 fA times 2.0 TOhm, -51.6 mV, and c3 of stage 10 -47.0 mV (tt and ss_cold passed at 1.5 and
0.4 mV). With the RF on, the pseudo-resistor conducts on every peak (2.4 pA at ff_hot, 0.13 pA at
tt), and the node's resistance falls to 0.14 TOhm. The shift is now read on the operating point's
own Jacobian, as above, and ff_hot reads 3.6 mV.

## Shorter pseudo-resistors: tried and taken back

An AC analysis of one stage at 915 MHz (tt, RF at 0 V DC, DCIN 3.7 V, DCOUT 4.16 V, deep n-well
4.6 V; hand deck, the kit's models) read the capacitance into RF as 90.9 fF for sbg_stage_s2 and
130.9 fF for sbg_stage_s3 with the L 8 um pseudo-resistors, and 86.3 and 122.0 fF with L 1 um
devices and their smaller wells (0.37 fF), against 48.1 fF for either variant before any path or
load (sbg_stage: 64.0 fF before, 76.1 fF with its plates). With L 1 um, onestage passed at tt
(largest added-node shift 0.93 mV at stage 8, -1.70 mV at stage 10) but failed at ff_hot: stage
10's lower hold tap d2 would move -16.1 mV. The shorter devices pass eight times the current for
the same voltage, and the two halves of c1's and c2's swing are not alike (node 1 is clamped at
its troughs, g clipped at its peaks), so the feeds' net current into d2 grew past what the hold
chain's resistance allows. The 36 fF that L 1 um would save on RFIN, about half a code, is not
worth it: the pseudo-resistors are back at L 8 um.
