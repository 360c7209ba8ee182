# comparator: decision remembers the previous step (open)

Zeroing starts at the decision and gets about 1 us, but its time constant is the input node's
capacitance over the input device's gm, about 250 ns with 100 fF input capacitors. The offset after
a step therefore depends on the step before it: +1.4 mV after a previous dVOUT of +20 mV and
-1.8 mV after -20 mV, about 8% of the previous step (a copy of benches/comparator.sp with a 50 mV
source step in the first hold, tt). Most of the residue comes from OA or OB swinging far during the
previous hold and sharing that swing with XA or XB when zeroing starts.

Smaller input capacitors zero faster but spread the switch pedestal on XA and XB more:

| input capacitors | memory after +/-20 mV | offset, mean +/- 3 sigma (30 samples, tt) |
|---|---|---|
| 100 fF | +1.4 / -1.8 mV | -1.12 to +1.24 mV |
| 70 fF | +0.66 / -0.92 mV | -1.29 to +1.46 mV |
| 50 fF | +0.32 / -0.37 mV | not run (0.50 mV sigma from the preamplifier alone, 12 samples) |

The block keeps 100 fF for the margin on the offset row. The memory is not fixed. Near the peak of
the search, where steps are a few mV, it amounts to a few tenths of a mV, but after a step of tens
of mV it is comparable to the offset bound.
