# search_step: decided steps counted one early

In the .ci/run of 55287ae the histories read from the whole circuit's search began with a code 0,
for example 0, 8, 9, 8, 7, 6 at tt. The first sample is taken before the drivers carry the reset
code, so jiarect/search.py recorded a 0 there; search_step then took the trial step (8 to 9) as
the first decision and printed reverse_codes = -1 although the search moved back toward the best
(9 to 8). step_codes was shifted the same way. The startup history also showed a lone 0 between
6 and 7 near its end, and a search time of 26.0 us.

Cause of the second: the run stops at done, but the deck then linearised its vectors over the
whole 26 us asked for, so the record was padded with zeros from the stop (10.1 us at tt) on; the
0 and the 26 us were that padding.

Fix (jiarect/search.py): the deck writes the simulator's own time points (no linearize), and the
history counts a code only from the reset's release (RSTN saved) and only once the drivers have
held it 50 ns, so the nanoseconds in which a step from 8 to 7 passes other codes do not count;
the run stops about 70 ns after done, through a 100 ns RC on the bench side of done, so the
final code is held long enough to count. Tests in tests/test_search.py: a search's record,
codes before the release, passing codes, a glitch between equal codes, a reset never released
and unequal records. search_step fails where a history holds no decided step after the trial.

Two false starts on the way, both in startup at tt under signoff: a 1 kOhm, 100 pF delay on
done, meant to stop the run once the final code had been held, failed first because the stop
condition named a node the deck did not save (ngspice: no such node), and then because the step
collapsed at the trial step's edge (timestep too small, in the logic's output bridge). The run
now stops when done reaches 1.7 V, when the code bits set on the same edge have finished their
own 1 ns edges, and takes the final code with done.
