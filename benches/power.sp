* power: sampler, comparator and their phase drivers through eight search steps
* Only the analog share of the search power is measured here: the comparator, the sampler and the
* three phase-driver buffers on VDDI. The logic's share comes from the routed netlist's power
* report, which is not built yet, so this deck prints p_analog_uw and not the row's p_search_uw.
.param vddi = {min(vdd, 1.9)}

* VDDI: bench source through 1 kOhm with 50 pF of rail decap standing in for the vddi block;
* each block has its own ammeter
Vrail rail 0 {vddi}
Rrail rail vddi 1k
Crail vddi 0 50p
Vps vddi vddi_s 0
Vpc vddi vddi_c 0
Vpd vddi vddi_d 0

* VOUT node: 100 kOhm || 20 pF, a Thevenin source that moves a few mV at each code change
Vsrc vsrc 0 PWL(0u 4.0 1.5u 4.0 1.501u 4.008 3.5u 4.008 3.501u 4.013 5.5u 4.013 5.501u 4.007
+ 7.5u 4.007 7.501u 4.01 9.5u 4.01 9.501u 4.006 11.5u 4.006
+ 11.501u 4.012 13.5u 4.012 13.501u 4.009 15.5u 4.009
+ 15.501u 4.011 18u 4.011)
Rout vsrc vout 100k
Cout vout 0 20p

* phases from the logic side: zeroing, then eight 2 us steps
Vrst rst_in 0 PWL(0u {vddi} 1.5u {vddi} 1.501u 0 3u 0 3.001u {vddi} 3.5u {vddi} 3.501u 0 5u 0
+ 5.001u {vddi} 5.5u {vddi} 5.501u 0 7u 0 7.001u {vddi} 7.5u {vddi} 7.501u 0 9u 0
+ 9.001u {vddi} 9.5u {vddi} 9.501u 0 11u 0 11.001u {vddi} 11.5u {vddi} 11.501u 0
+ 13u 0 13.001u {vddi} 13.5u {vddi} 13.501u 0 15u 0 15.001u {vddi} 15.5u {vddi}
+ 15.501u 0 17u 0 17.001u {vddi})
Vstb stb_in 0 PWL(0u 0 2.5u 0 2.501u {vddi} 3u {vddi} 3.001u 0 4.5u 0 4.501u {vddi} 5u {vddi}
+ 5.001u 0 6.5u 0 6.501u {vddi} 7u {vddi} 7.001u 0 8.5u 0 8.501u {vddi} 9u {vddi}
+ 9.001u 0 10.5u 0 10.501u {vddi} 11u {vddi} 11.001u 0 12.5u 0 12.501u {vddi}
+ 13u {vddi} 13.001u 0 14.5u 0 14.501u {vddi} 15u {vddi} 15.001u 0 16.5u 0
+ 16.501u {vddi} 17u {vddi} 17.001u 0)
Xbr rst_in 0 0 vddi_d vddi_d rst_s sky130_fd_sc_hd__buf_2
Xba rst_in 0 0 vddi_d vddi_d az sky130_fd_sc_hd__buf_2
Xbs stb_in 0 0 vddi_d vddi_d stb sky130_fd_sc_hd__buf_2

Xs vout y vref rst_s vddi_s 0 dvout_sampler
Xc y vref az stb cmp vddi_c 0 comparator
* the logic's input
Ccmp cmp 0 3f

* defined start for the comparator's SR latch
.ic v(xc.sq)=0 v(xc.sqb)={vddi}
.option method=gear reltol=1e-4
.save v(vout) v(cmp) v(vddi) i(Vps) i(Vpc) i(Vpd)

.control
set num_threads=1
tran 1n 17.5u
let ps = v(vddi) * i(Vps)
let pc = v(vddi) * i(Vpc)
let pd = v(vddi) * i(Vpd)
meas tran es integ ps from=1.5u to=17.5u
meas tran ec integ pc from=1.5u to=17.5u
meas tran ed integ pd from=1.5u to=17.5u
let p_s = 1e6 * es / 16u
let p_c = 1e6 * ec / 16u
let p_d = 1e6 * ed / 16u
let p_all = p_s + p_c + p_d
echo "p_analog_uw = $&p_all"
echo "p_comparator_uw = $&p_c"
echo "p_sampler_uw = $&p_s"
echo "p_drivers_uw = $&p_d"

* every decision must follow the sign of the VOUT change over its hold
let vhalf = v(vddi)[0]
meas tran va0 find v(vout) at=1.5u
meas tran vb0 find v(vout) at=2.5u
meas tran c0 find v(cmp) at=3.4u
meas tran va1 find v(vout) at=3.5u
meas tran vb1 find v(vout) at=4.5u
meas tran c1 find v(cmp) at=5.4u
meas tran va2 find v(vout) at=5.5u
meas tran vb2 find v(vout) at=6.5u
meas tran c2 find v(cmp) at=7.4u
meas tran va3 find v(vout) at=7.5u
meas tran vb3 find v(vout) at=8.5u
meas tran c3 find v(cmp) at=9.4u
meas tran va4 find v(vout) at=9.5u
meas tran vb4 find v(vout) at=10.5u
meas tran c4 find v(cmp) at=11.4u
meas tran va5 find v(vout) at=11.5u
meas tran vb5 find v(vout) at=12.5u
meas tran c5 find v(cmp) at=13.4u
meas tran va6 find v(vout) at=13.5u
meas tran vb6 find v(vout) at=14.5u
meas tran c6 find v(cmp) at=15.4u
meas tran va7 find v(vout) at=15.5u
meas tran vb7 find v(vout) at=16.5u
meas tran c7 find v(cmp) at=17.4u
let wrong = (((vb0 - va0) * (c0 - 0.5 * vhalf)) lt 0) + (((vb1 - va1) * (c1 - 0.5 * vhalf)) lt 0) + (((vb2 - va2) * (c2 - 0.5 * vhalf)) lt 0) + (((vb3 - va3) * (c3 - 0.5 * vhalf)) lt 0) + (((vb4 - va4) * (c4 - 0.5 * vhalf)) lt 0) + (((vb5 - va5) * (c5 - 0.5 * vhalf)) lt 0) + (((vb6 - va6) * (c6 - 0.5 * vhalf)) lt 0) + (((vb7 - va7) * (c7 - 0.5 * vhalf)) lt 0)
echo "wrong_decisions = $&wrong"
.endc
.end
