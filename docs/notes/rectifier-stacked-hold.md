# Rectifier: stage holds stacked between stage outputs

The first ten-stage rectifier held each stage output with a MIM from DCOUT to DCIN, so the holds
formed one series stack from VOUT to VSS. Preset from a settled one-stage run at 0.6 V peak and
0.4 V a stage, the chain lost VOUT at about 1.5 V/us into 100 kOhm, and within 200 ns the top
stage's output sat below its input (schematic, tt, ideal 0.6 V source on RFIN). An inner node of
a series stack has only about 0.4 pF to AC ground, so each stage's clamp and pump currents ripple
the neighbouring outputs, and the last stage conducted backwards through its pump while the gate
bias, which moves over milliseconds, stayed high.

Each hold now goes from DCOUT to VSS, as a single MIM in stages 1 to 4 and as two or three MIMs
in series above, so no MIM carries more than 5 V at 1 MOhm. With the same presets VOUT rose by
0.18 V in 200 ns and every stage step stayed within 10 mV of the others.
