# comparator: unequal loads on the latch outputs

The xor2 flag and the NAND SR latch hung directly on LA and LB. The xor2's A and B pins differ, and
a NAND's input capacitance depends on the state it holds, so the latch saw unequal loads that also
changed with the last decision: +0.36 mV of offset with no mismatch (benches/comparator.sp, tt).
LA and LB now each drive one identical inverter, and the flag and the SR latch hang on those; the
offset with no mismatch is 0.06 mV.
