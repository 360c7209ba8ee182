# stress: the RF fade's envelope grew without end after the carrier returned

The rf_fade state of `stress` drives the carrier through an ngspice B-source whose amplitude is
`pwl(time, ...)`: on from 0, off over 50 ns from 0.2 us, back over 50 ns from 1.2 us. Its first
run (tt, 100 kOhm, whole circuit, schematic, before the stacked MIMs' DC paths) read 8.83 V across
a bank switch and a 5.05 V peak swing at RFIN at 2.198 us, the end of the run.

Cause: ngspice's `pwl()` in a B-source does not hold its last value past its last point; it goes
on along the last segment's slope. A hand deck showed it: pwl(time, 0, 1, 1 us, 1, 2 us, 2) read
2.5 V at 3.9 us. The last segment was the carrier's 50 ns return, so the amplitude grew by 20 per
microsecond after 1.25 us, to about twenty times 0 dBm at the run's end.

Fix: the envelope ends with a flat segment to 1 s (jiarect/bench.py, FADE_HOLD), and the bench's
test checks that the last two points are level and reach past any run. The same hand deck with a
flat last point read 2.0 V to its end.
