# The bank's off-plate hold held the stress margin

In the sign-off runs of the settled whole circuit the largest terminal pair of any 1.8 V device
at 100 kOhm was 1.929 V at ff_hot (1.95 V limit), and it was the bank's hold device XH2 in the
power_up state (stress, .ci/run of 48ea070, schematic), while the rectifier's own worst pair was
1.256 V. Every repair of the match that raises the RF swing (more L_ext, a better match, the
light load) would have taken that device past its rating first.

Cause: an off bit's plate carries nearly the whole RF swing (its MIM is large against the
plate's junction and wiring), and the hold device that sets the plate's DC level had its gate
on the bit's inverter at VDDI and its source on the plate. Gate to source reached VDDI - vh plus
the swing's peak, about VDDI / 2 + 0.8 V, and more while VDDI and vh were still rising.

Fix: the four hold devices are thick oxide (nfet_g5v0d10v5, W 0.42 L 1), whose gate oxide takes
5.5 V. At 50 mV from vh they conduct 2.8 nA (tt), 0.08 nA (ss_cold) and 54 nA (ff_hot) (hand DC
runs under signoff's corner environments): still far above the plate's leakage, and far above
the off plate's RF impedance, so no RF power is lost in them (L 0.5 gave 112 kOhm at ff_hot,
about 1.6 uW an off plate). The bank's AC run at tt reads Q 55 at code 0 against 15 with the
thin holds, whose channel loaded the off plates.

After it, stress at ff_hot (signoff sim of the thick holds on the match before centring,
schematic, 100 kOhm): the worst pair is 1.829 V overall and in the bank (the bit inverters, kit
cells on VDDI, code line against VDDI while held at code 5), 1.268 V in the rectifier, 1.830 V
at L_ext + 20 %; power_up's bank worst is 1.736 V. An on switch reads 1.799 V from gate to
drain (VDDI plus its plate's small swing, code 15 at ff_hot); an off switch takes the plate's DC
(about VDDI / 2) plus the swing from drain to gate, by estimate 1.7 to 1.8 V at ff_hot, which
was not printed on its own: the next limit on the swing that the bank can carry.
