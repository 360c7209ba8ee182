# Logic: false unknowns in the reset test

The first run of tests/rtl/tb_search_reset.sv in Icarus 13 reported an unknown output at every
sample, with every printed bit at 0 or 1. Icarus 13 returns 1 from $isunknown on a concatenation
even when every bit is known. The outputs are now packed into one variable before the test, and
the run reports no unknowns. A planted fault (ph_n without reset) still gives 12.
