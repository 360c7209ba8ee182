# Logic: reset not seen in d_cosim at power-up

In benches/search_cosim_check.sp at tt, the search logic's outputs stayed at 0 (code 0, RST_S
and AZ low) for the first 0.5 us although RSTN was low from the start, and only took their reset
values at the first clock edge. The Icarus shim of d_cosim sets every input to 0 before
simulation starts, so rst_n never falls, and an asynchronous reset in RTL acts only on an edge.
Silicon resets on the level, so this is a simulation artefact, but a whole-circuit bench would
have run its first clock period with the bank at code 0 and the sampler unclamped.

The d_cosim top tests/rtl/search_cosim_top.sv now gives the logic a 1 ns reset pulse at power-up,
ANDed with rst_n. In the same run the outputs reach their reset values at 1.7 ns. The synthesised
module rtl/jiarect_search.sv is unchanged.
