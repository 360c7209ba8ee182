# Comparator bias: a reference with its own start-up in place of the 36-device chain

The comparator's preamplifier loads were biased from a chain of 36 p-channel devices of L = 20 um
in series with their gates at VSS. In the stress bench's power_up state (every node at 0 V, the
control rail ramped to VDD over 1 us) the chain's inner nodes were left far below ground: 8.02 V
(tt), 8.52 V (ss_cold) and 7.97 V (ff_hot) between VDDI and cb2 or cb3, against the 1.95 V rating
of the 1.8 V devices (specification, Rows: device stress). Those figures are from the .ci/run of
7b130ad, schematic.

The cause is the quasi-static channel charge of the long devices. An inner node of a series stack
has only junction and overlap capacitance to its neighbours, while each device hands its channel
charge (about 70 fF of gate) to source and drain at once. A 1 us ramp would need some hundred
nanoamps to supply that charge, and the chain carries 15 nA, so the nodes are pulled below ground
and stay there for a long time. More or shorter devices do not help while any inner node has no
fast path to a rail.

## The reference

The new bias is a self-biased reference with no series stack. A p-channel pair at 1:8 (XBP, XBX,
L 2) runs in weak inversion with a self-cascode of two thick-oxide devices (XBG1, XBG2, L 20) as
its source degeneration, and a 1:1:1 n-channel mirror (XBNC, XBNA, XBNB) closes the loop. The
output device XBO (two copies of XBP) feeds the diode XBN1 (W 0.42, L 16), which the loads XLA and
XLB (W 1, L 16) mirror at about two to one. Every node sits on a diode or on a conducting device,
so none can float at power-up.

The start-up is node BS. While the reference is off, XKC couples BS up with VDDI and XKA and XKG
pull BP and BG down, which overdrives every branch. XKR1 and XKR2 release BS once VBN and BM are
both up, and the nodes fall back to their operating points from the side where their diodes
conduct hard. On a slow rail the coupled charge leaks away first (BS stays under 0.4 V on a 10 ms
ramp), and the reference then starts by itself: near zero current the self-cascode drops almost
nothing, the 1:8 pair's loop gain is above one, and the off state is unstable.

## Figures

Bench comparator_bias, schematic, `signoff sim` at each corner on branch bias. VDDI is the corner's
rail capped at 1.9 V (1.8, 1.62 and 1.9 V), then stepped to 1.44 and 1.81 V.

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| load current a side, corner VDDI, 1 us ramp | 28.38 nA | 25.19 nA | 27.33 nA | |
| at VDDI 1.44 V / 1.81 V | 24.69 / 28.49 nA | 23.32 / 27.15 nA | 23.17 / 26.51 nA | |
| after the 100 us and the 10 ms ramp | 28.38 / 28.38 nA | 25.19 / 25.18 nA | 27.33 / 27.33 nA | |
| lowest / highest over every case | 24.69 / 28.49 nA | 23.32 / 27.15 nA | 23.17 / 27.33 nA | 15 / 45 nA |
| 90 % of settled after the 1 us ramp's end | 0.11 us | 0.71 us | 0 (before the ramp's end) | 5 us |
| 90 % after the 100 us ramp's end | 0 (on the ramp) | 0 | 0 | 5 us |
| within 10 % of settled after the 1 us ramp | 5.08 us | 6.06 us | 5.31 us | 10 us |
| VDDI at half current, 10 ms ramp | 1.059 V | 1.118 V | 0.969 V | 1.44 V |
| largest terminal pair | 1.810 V | 1.810 V | 1.902 V | 1.95 V |
| lowest bias node | -5.6 mV | -3.7 mV | -6.5 mV | -100 mV |
| bias and preamplifier current | 91.8 nA | 81.1 nA | 89.6 nA | |
| whole comparator from VDDI | 91.6 nA | 220.8 nA | 90.0 nA | |

The start-up overshoots: the load current peaks at 4.1 uA a side at 1.2 us (ff_hot) and 0.43 uA at
2.2 us (ss_cold), which is why the 10 % time is longer than the 90 % time. The largest terminal pair
is VDDI (its 1.81 V step, or 1.9 V at ff_hot) against a node a few millivolts below VSS. Each run
took about 30 s of wall time.

The printed currents were checked against the devices once (hand runs of the same decks at ff_hot
and ss_cold, every device current saved): XLA and XLB carry what XPA and XPB supply to within
0.01 % at ff_hot. At ss_cold XPA supplies 0.28 nA less than XLA draws, and the zeroing switch XZNA
carries 0.22 nA of it. XBG1 carries the sum of XBG2 and XBX. Making one `.meas` fail (an unreachable
threshold, once in the 1 us ramp's start-up and once in the 10 ms ramp) left its figure blank, and `signoff sim` then reported every
row of the bench as not measured rather than met.

A hand run from the off state (VDDI already at the corner's rail, BG, BX and BP at VDDI, BM, VBN and
BS at 0 V) started the reference within 0.16 us at ff_hot and 1.8 us at ss_cold, although BS stayed
at VSS. An earlier comment in the cell said that XKL's leakage holds BS high at DC. The 10 ms ramp
shows it does not (BS peaked at 0.36 V at ss_cold and 48 mV at ff_hot before the reference
started), so the comment was corrected and the 10 ms ramp is now a row of the bench.

## Effect on the comparator

The comparator bench at tt (30 mismatch samples) gives an offset of -1.26 to +1.46 mV (mean
+/- 3 sigma, sigma 0.45 mV), within the +/-2 mV row, against -1.12 to +1.23 mV with the old chain.
The power bench at tt gives 0.304 uW for the comparator during the search and 0.365 uW for the
analog share, against 0.27 uW and 0.334 uW before. The reference draws about 35 nA of its own
against the chain's 15 nA, so the comparator is now 4 nW above its 0.3 uW share of the plan's
power budget. The 2 uW limit covers the logic as well and is not yet measured, since the power
bench prints no p_search_uw until the routed netlist's report exists.

At ss_cold the whole comparator draws 221 nA, of which 140 nA is the two delay cells XAZD1 and
XAZD2 (70 nA each, through their first n-channel and last high-threshold p-channel devices). This
is the kit cell's own model at ss, which needs ng_nomodcheck to run at all. It is left alone here.

## The whole circuit's stress

The stress bench was run once at each corner with the new reference (`signoff sim`, branch bias,
schematic). At 100 kOhm the power_up state's largest terminal pair is now 1.826 V (tt), 1.640 V
(ss_cold) and 1.983 V (ff_hot), against 8.02, 8.52 and 7.97 V with the chain, and no comparator
device is the worst in any state. The bench's largest figure is 1.876 V at tt and 1.893 V at
ss_cold (a bank switch's driver at codes 1 to 3), which meets the 1.95 V row. At ff_hot it is
1.983 V, which does not. That pair is the code buffer XB3, from its input D3 to an inner node, in the
power_up and cold states. The buffer runs on VDDI, while the stress bench drives D3 from the
corner's 1.98 V rail, so the miss comes from the bench's logic level (design review, L6), not from
the comparator. The chain's larger figure had hidden it. The 1 MOhm runs stopped, as before, where
the operating point at 200 kOhm is not found, so they give no figure. Each corner took about 10
minutes of wall time for both loads.

## Not run

The crossings and a mismatch run of the reference alone were not run. The comparator's 30 samples
all carry their own draw of the reference's devices, and their offsets stay within the row.
