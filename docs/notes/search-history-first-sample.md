# search_step: decided steps counted one early

In the .ci/run of 55287ae the histories read from the whole circuit's search began with a code 0,
for example 0, 8, 9, 8, 7, 6 at tt. The first sample is taken before the drivers carry the reset
code, so jiarect/search.py records a 0 there; search_step then takes the trial step (8 to 9) as
the first decision and prints reverse_codes = -1 although the search moved back toward the best
(9 to 8). step_codes is shifted the same way. The startup history also shows a lone 0 between
6 and 7 near its end; its cause was not looked at.

Fix, not yet made: build the history only from samples after reset has taken hold, with a test
on a recorded code sequence that starts with such a 0. Both rows stay listed until then.
