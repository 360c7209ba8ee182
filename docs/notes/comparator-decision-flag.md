# comparator: decision flag fired early, then locked the latch

The flag that ends the decision first was OR(LA, LB). In a StrongARM both outputs move together
before they split, so the flag fired during that common phase and acted on the preamplifier before
the latch had resolved; the same side won for every input (benches/comparator.sp, tt). It became
XOR(LA, LB), high only once the outputs have split.

The XOR flag also grounded P and Q to complete the latch. In mismatch sample 3 at tt the latch held
its state against the precharge devices after STB fell, the flag stayed high, the comparator drew
about 90 uA and made no further decision (e_step_pj = 180). The flag is now ANDed with STB, so it
clears when the strobe ends.
