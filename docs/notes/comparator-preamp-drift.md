# comparator: first preamplifier drifted to a rail within one hold

The first preamplifier was a pair of nmos common-source stages zeroed by tying each output to its
own gate, loaded by 18 pfets of L 20 in series with their gates at VSS. In benches/comparator.sp
at tt the AZ switch pedestal (about 7 mV on XA and XB, common mode) was integrated by the
high-gain stages, so OA and OB rose 0.4 V during a 1 us hold with no input. The chains also held
about 1.3 pF of distributed gate capacitance each, which remembered the last output swing: after
0.5 us of zeroing, XA was still 11 mV from its trip point.

The long chain now sits in a bias branch whose nodes never move, and the preamplifier loads are
short nmos mirrors (W 1, L 16) of that branch. The input devices are pfets, so the common-mode
drift that is left (some 50 mV) stays far from either rail.
