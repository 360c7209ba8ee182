# Measurement tests: largest_pair passed without its absolute value

The first largest_pair test (tests/test_measure.py, test_largest_pair_picks_the_larger_device)
still passed when the absolute value was taken out of the peak, in a run of the tests against a
copy of jiarect/measure.py changed one line at a time. largest_pair takes each terminal pair in
sorted order, so ground ("0") comes first, and the only ground case had the node below ground:
"0" minus a negative node is positive either way. A case with the node 3.6 V above ground now
sits beside the one below it, and the test fails without the absolute value.
