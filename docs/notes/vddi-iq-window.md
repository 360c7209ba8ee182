# vddi bench: idle current read during the decap's recharge

The first vddi bench averaged the block's VSS-pin current 6 to 10 us after the logic stopped and
read iq_na = 105 nA at tt (benches/vddi.sp, tt). After the load stops, VDDI creeps back up and
the decap's charging current leaves through the block's VSS pin, so the figure held recharge,
not static current. The bench now takes the idle current from 1 to 4 us, right after the
operating point and before the clock starts: 46 nA at tt, the DC sweep's value.
