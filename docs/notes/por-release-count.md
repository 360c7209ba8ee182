# por bench: release counted at t = 0

The first por bench took the release as RSTN crossing half of VDDI, and at t = 0, with VDDI near
zero, that crossing is noise: t_release_us = -16.7 and vdd_at_release_v = 0 (benches/por.sp, tt).
The crossing now counts only once VDDI is above 0.5 V, where the logic can first act; release
reads 1.4 us after VDD crosses 1.5 V, at VDD = 1.63 V.
