* sampler_stress: peak of Y with RST_S high while VOUT steps 4.5 V to 9 V, and with VDDI absent while VOUT rises
.param vddi = {min(vdd, 1.9)}

* case step: after done (RST_S and AZ high), VOUT ramps 4.5 V to 9 V in 2 us from a 1 kOhm source
Vrail_s rail_s 0 {vddi}
Rrail_s rail_s vddi_s 1k
Crail_s vddi_s 0 50p
Vsrc_s vsrc_s 0 PWL(0 4.5 0.5u 4.5 2.5u 9 4u 9)
Rout_s vsrc_s vout_s 1k
Cout_s vout_s 0 20p
Rload_s vout_s 0 1meg
Xbr_s vddi_s 0 0 vddi_s vddi_s rst_s sky130_fd_sc_hd__buf_2
Xba_s vddi_s 0 0 vddi_s vddi_s az_s sky130_fd_sc_hd__buf_2
Xbs_s 0 0 0 vddi_s vddi_s stb_s sky130_fd_sc_hd__buf_2
Xsa_s vout_s y_s vref_s rst_s vddi_s 0 dvout_sampler
Xc_s y_s vref_s az_s stb_s cmp_s vddi_s 0 comparator

* case unpowered: VDDI held at 0 V, so the buffers and the reset switch are dead; VOUT rises 0 to 5 V in 2 us
Vrail_u rail_u 0 0
Rrail_u rail_u vddi_u 1k
Crail_u vddi_u 0 50p
Vsrc_u vsrc_u 0 PWL(0 0 0.5u 0 2.5u 5 4u 5)
Rout_u vsrc_u vout_u 1k
Cout_u vout_u 0 20p
Rload_u vout_u 0 1meg
Xbr_u 0 0 0 vddi_u vddi_u rst_u sky130_fd_sc_hd__buf_2
Xba_u 0 0 0 vddi_u vddi_u az_u sky130_fd_sc_hd__buf_2
Xbs_u 0 0 0 vddi_u vddi_u stb_u sky130_fd_sc_hd__buf_2
Xsa_u vout_u y_u vref_u rst_u vddi_u 0 dvout_sampler
Xc_u y_u vref_u az_u stb_u cmp_u vddi_u 0 comparator

* case high: VOUT settled at 12 V (1 MOhm load), for the DC across each MIM of the series stack
Vrail_h rail_h 0 {vddi}
Rrail_h rail_h vddi_h 1k
Crail_h vddi_h 0 50p
Vout_h vout_h 0 12
Xbr_h vddi_h 0 0 vddi_h vddi_h rst_h sky130_fd_sc_hd__buf_2
Xsa_h vout_h y_h vref_h rst_h vddi_h 0 dvout_sampler
Xba_h vddi_h 0 0 vddi_h vddi_h az_h sky130_fd_sc_hd__buf_2
Xbs_h 0 0 0 vddi_h vddi_h stb_h sky130_fd_sc_hd__buf_2
Xc_h y_h vref_h az_h stb_h cmp_h vddi_h 0 comparator

.ic v(xc_s.sq)=0 v(xc_s.sqb)={vddi} v(xc_h.sq)=0 v(xc_h.sqb)={vddi} v(xc_u.sq)=0 v(xc_u.sqb)=0
.option method=gear reltol=1e-4
.save v(y_s) v(vref_s) v(rst_s) v(vout_s) v(xsa_s.n1) v(xsa_s.n2) v(xc_s.xa) v(vddi_s)
.save v(y_u) v(vref_u) v(rst_u) v(vout_u) v(xsa_u.n1) v(xsa_u.n2) v(xc_u.xa) v(vddi_u)
.save v(y_h) v(vout_h) v(xsa_h.n1) v(xsa_h.n2)

.control
set num_threads=1
op
let mim_h1 = v(vout_h) - v(xsa_h.n1)
let mim_h2 = v(xsa_h.n1) - v(xsa_h.n2)
let mim_h3 = v(xsa_h.n2) - v(y_h)
let vmim_dc = max(abs(mim_h1), max(abs(mim_h2), abs(mim_h3)))
echo "vmim_12v_v = $&vmim_dc"
echo "y_12v_v = $&v(y_h)"

tran 1n 4u
* Y against VSS, its reset switch gate and VREF (the 1.8 V devices on Y)
let dev_s = max(abs(v(y_s)), max(abs(v(y_s) - v(rst_s)), abs(v(y_s) - v(vref_s))))
let dev_u = max(abs(v(y_u)), max(abs(v(y_u) - v(rst_u)), abs(v(y_u) - v(vref_u))))
let mim_s = max(abs(v(vout_s) - v(xsa_s.n1)), max(abs(v(xsa_s.n1) - v(xsa_s.n2)), abs(v(xsa_s.n2) - v(y_s))))
meas tran ypk_s max v(y_s)
meas tran ypk_u max v(y_u)
meas tran vdev_s max dev_s
meas tran vdev_u max dev_u
meas tran vrefpk_s max v(vref_s)
meas tran xapk_u max v(xc_u.xa)
meas tran vmim_s max mim_s
echo "y_peak_step_v = $&ypk_s"
echo "y_peak_v = $&ypk_s"
echo "vdev_y_step_v = $&vdev_s"
echo "vref_peak_step_v = $&vrefpk_s"
echo "vmim_step_v = $&vmim_s"
echo "y_peak_unpowered_v = $&ypk_u"
echo "y_peak_v = $&ypk_u"
echo "vdev_y_unpowered_v = $&vdev_u"
echo "xa_peak_unpowered_v = $&xapk_u"
.endc
.end
