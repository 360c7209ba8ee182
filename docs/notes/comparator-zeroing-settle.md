# comparator: zeroing did not settle after the latch reset

With zeroing only while AZ was high (the last 0.5 us of each step), the latch reset at the same
instant kicked OA and OB upward through the input devices' gate-drain capacitance. That is the slow
direction of a pfet common-source stage, whose only pull-down is its 30 nA load, and XA was still
22 mV from its trip point at the release (benches/comparator.sp at tt). The residue, different on
the two sides, gave 1.7 mV sigma of offset (8 mismatch samples, tt).

Zeroing now starts as soon as the latch has decided (AZE = AZ or the decision flag), which gives
the preamplifier about 1 us, and Y and its replica are tied to VREF from that moment too, so the
input step of the decision is gone long before the release. The latch inputs are coupled through
capacitors (output offset storage), so latch kicks no longer reach OA and OB during zeroing.
