# Logic: bench rewritten around an expected search

The earlier bench did not compile in Icarus 13: it used `inside` on a queue, which Icarus does not
support, and read a counter that the logic does not have. We rewrote tests/rtl/tb_search.sv so
that it follows the comparator's verdict at each step end and predicts the next code from the
search rules, and then checks where each case must end.

Two of its own checks were wrong on the first run. The check that every gated clock stops after
done counted the falling edge that ends the last high phase of the clock, so it now counts
rising edges only. A start at 15 with the comparator stuck high walks down to 0, since every step
down is judged better, and the expected end for that case and for a flat curve with a positive
offset is now the far rail.
