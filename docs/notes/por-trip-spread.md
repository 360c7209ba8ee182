# por: trip spread with a two-PMOS sense chain

The first detector raced two thick PMOS (a diode, then one with its gate at VSS) against a native
Vgs = 0 pull-down, so the trip was 2 Vsg_p at the native's current. Its natural level is about
1.7 V; widening the PMOS to W 8, L 0.5 to bring it down to the 1.3 to 1.5 V range made the ratio
term large, and that term grows with temperature: rising trips were 1.48 V at ss_cold and 1.30 V
at ff_hot (scratch DC sweep of the detector). An NMOS diode (body at its source) followed by the
PMOS gives Vgs_n + Vsg_p, which sits near 1.5 V at small ratios, and the native's current, higher
where thresholds are lower, cancels the corner shift: 1.524 to 1.532 V across the three corners
in the same sweep, 1.53 to 1.57 V in the quasi-static ramp (benches/sweeps/gmid_rail_por.sp).
