# comparator: search power above its share

With a 1:1 bias mirror, 4 um input devices and four delay cells, the comparator took 0.34 uW during
the search (benches/power.sp, tt), above its 0.3 uW share. The bias diode is now twice the loads'
length, so the bias branch carries 15 nA for 30 nA per side (a 36-device chain), the input devices
are W 2, and the latch-input release uses two delay cells. The comparator now takes 0.27 uW.
