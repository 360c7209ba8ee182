# sampler: Y lifted when VOUT slews with RST_S high

With an nmos-only reset switch, a VOUT step from 4.5 V to 9 V in 2 us with RST_S high
(benches/sampler_stress.sp, tt) drove 0.9 uA through the series stack into VREF. VREF rose to
1.09 V, the switch lost its gate drive, and Y reached 2.78 V, above the 1.95 V limit of the 1.8 V
devices on it. The reset switch is now a transmission gate, its pfet driven by RST_S inverted in the
block; Y then follows VREF and peaks at 1.39 V. The replica node in the comparator uses the same
transmission gate so the two reset pedestals still match.
