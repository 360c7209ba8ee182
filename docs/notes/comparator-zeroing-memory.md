# comparator: decision remembered the previous step

Zeroing starts at the decision and gets about 1 us, but its time constant is the input node's
capacitance over the input device's gm. With 100 fF input capacitors that was about 250 ns, and the
offset after a step depended on the step before it: +1.4 mV after a previous dVOUT of +20 mV and
-1.8 mV after -20 mV (a copy of benches/comparator.sp with a 50 mV source step in the first hold,
tt). Most of the residue comes from OA or OB swinging far during the previous hold and sharing
that swing with XA or XB when zeroing starts.

The input capacitors are now 70 fF, which halves this memory (+0.66 mV and -0.92 mV after
+/-20 mV, about 4% of the previous step) at the cost of a larger pedestal spread on XA and XB
(0.41 mV instead of 0.35 mV sigma from the preamplifier in 12 mismatch samples). At 50 fF the memory
fell to 1.7% but the spread rose to 0.50 mV. Near the peak of the search, where steps are a few mV,
the memory is a few tenths of a mV.
