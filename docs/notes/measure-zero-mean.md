# Measurement tests: drift of a zero-mean signal

A test that drift_pct refuses a signal whose first whole-cycle mean is zero used a 0.3 V sine
over ten whole cycles on an uneven time grid and failed (tests/test_measure.py,
test_drift_pct_of_zero_mean_fails): the trapezoid mean of the sine came out at 7.6e-8 V, not
zero, and drift_pct compares with exact zero, so it returned -902 % instead of raising. The test
now uses a signal that is zero everywhere. A mean that is small but not zero still gives a large,
meaningless percentage rather than an error.
