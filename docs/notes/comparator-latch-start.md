# comparator: SR latch balanced at the operating point

The operating point of benches/comparator.sp found the SR latch balanced between its states, so its
gates drew 16 uA through the 1 kOhm VDDI source and VDDI sat 16 mV low during the first zeroing.
That zeroing was then wrong by the same 16 mV of trip point (tt). The benches now start the latch
with an initial condition (SQ low, SQB high); the first decision sets it anyway.
