# comparator: latch decided the same way for either input

After the latch was changed to a pmos StrongARM, LA won for every input, even with 150 mV between
OA and OB (benches/comparator.sp, tt, +25 mV and -25 mV source steps). The StrongARM's internal
node Q carried the same name as the SR latch output Q, so one side of the latch was tied to a logic
output. The SR latch nodes are now SQ and SQB.
