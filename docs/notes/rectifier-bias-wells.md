# Rectifier: bias devices in the pump's well, then a gate clipped too low

In the first stage the bias devices M3, M4 and M5 shared M1's p-well at node 1. The settled gate
then sat 0.27 V above DCOUT and the stage gave 114 uA at 0.65 V peak (one-stage run, tt), but the
gap swung from -0.27 V to -0.47 V with the swing and the chain collapsed when preset from it. The
cause was the well itself: node 1's RF peaks forward-biased the junctions of M3 and M4 to mid,
pumping mid, and through M3 the gate, above the stage output. The gate was biased from node 1's
peaks, not from DCOUT.

The bias devices now sit in M2's p-well at DCIN, the lowest DC level of the stage. With a
thin-oxide M3 the gate then settled 0.11 to 0.16 V below DCOUT, because M3 clips each RF peak of
the gate to about mid + 0.15 V, and M1 passed only 6 to 11 uA at 0.65 V peak. A thick-oxide M3
(nfet_g5v0d10v5) clips about 0.4 V higher: the gate settles 0.16 V above DCOUT at 0.55 V peak and
near DCOUT at 0.75 V peak, as the technique intends, and the stage gives 36 to 87 uA.
