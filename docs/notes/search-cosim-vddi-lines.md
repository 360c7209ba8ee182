# Search in d_cosim: logic lines scaled by VDDI stopped the whole-circuit run

To drive the analog top at VDDI's level rather than the bridge's fixed 1.8 V (the plan's review,
finding L6), the search's d_cosim wrapper (benches/lib/search_cosim.spice) first turned each
bridge output into a B-source, v = v(a_line) / 1.8 * v(VDDI). The small logic deck
(benches/search_cosim_check.sp) ran with it, but the whole circuit's search from reset at tt
(startup, schematic) stopped at 3.1 us, its first strobe: "timestep too small ... trouble with
node b.xlogic.bstb#branch".

Cause, as far as was read: each B-source ties a line's 1 ns edge to VDDI's node, whose own
load is the drivers that the line switches, so every edge couples back into the rail through the
source's derivative in v(VDDI). It was not pursued further.

Fix: each line passes a kit buffer (sky130_fd_sc_hd__buf_1) on VDDI, as the logic's own output
cells would in silicon. The logic deck read final code 6, done, 5 strobes and no mismatch with
it (hand run at tt, 6 s). The L_DONE monitor stays at the bridge's level.
