comparator_bias: start-up of the comparator's bias reference on a VDDI ramp from 0 V, and its current over VDDI
* Three copies of the comparator, each with its sampler (for VREF) and kit buffers holding AZ and
* RST_S high and STB low, each on its own VDDI: 1 us ramp, then VDDI at 1.44 and 1.81 V; a 100 us
* ramp; and a 10 ms ramp, slow enough that the start-up's capacitive kick has leaked away, run as a
* second transient with a 1 us step limit. VDDI comes from the bench source through 1 kOhm with
* 50 pF, every node starts at 0 V.
.param vddi = {min(vdd, 1.9)}

* fast ramp: corner VDDI from 1 to 41 us, 1.44 V from 46 to 71 us, 1.81 V from 76 us
Vr1 r1 0 PWL(0 0 1u {vddi} 41u {vddi} 46u 1.44 71u 1.44 76u 1.81 141u 1.81)
Rr1 r1 vddi1 1k
Cr1 vddi1 0 50p
Vm1 vddi1 vc1 0
Xba1 vddi1 0 0 vddi1 vddi1 az1 sky130_fd_sc_hd__buf_2
Xbr1 vddi1 0 0 vddi1 vddi1 rst1 sky130_fd_sc_hd__buf_2
Xbs1 0 0 0 vddi1 vddi1 stb1 sky130_fd_sc_hd__buf_2
Rout1 vout1 0 100k
Cout1 vout1 0 20p
Xs1 vout1 y1 vref1 rst1 vddi1 0 dvout_sampler
Xc1 y1 vref1 az1 stb1 cmp1 vc1 0 comparator
Ccmp1 cmp1 0 3f

* slow ramp: corner VDDI from 100 us
Vr2 r2 0 PWL(0 0 100u {vddi} 141u {vddi})
Rr2 r2 vddi2 1k
Cr2 vddi2 0 50p
Vm2 vddi2 vc2 0
Xba2 vddi2 0 0 vddi2 vddi2 az2 sky130_fd_sc_hd__buf_2
Xbr2 vddi2 0 0 vddi2 vddi2 rst2 sky130_fd_sc_hd__buf_2
Xbs2 0 0 0 vddi2 vddi2 stb2 sky130_fd_sc_hd__buf_2
Rout2 vout2 0 100k
Cout2 vout2 0 20p
Xs2 vout2 y2 vref2 rst2 vddi2 0 dvout_sampler
Xc2 y2 vref2 az2 stb2 cmp2 vc2 0 comparator
Ccmp2 cmp2 0 3f

* very slow ramp: corner VDDI from 10 ms, second run only
Vr3 r3 0 PWL(0 0 10m {vddi} 10.2m {vddi})
Rr3 r3 vddi3 1k
Cr3 vddi3 0 50p
Vm3 vddi3 vc3 0
Xba3 vddi3 0 0 vddi3 vddi3 az3 sky130_fd_sc_hd__buf_2
Xbr3 vddi3 0 0 vddi3 vddi3 rst3 sky130_fd_sc_hd__buf_2
Xbs3 0 0 0 vddi3 vddi3 stb3 sky130_fd_sc_hd__buf_2
Rout3 vout3 0 100k
Cout3 vout3 0 20p
Xs3 vout3 y3 vref3 rst3 vddi3 0 dvout_sampler
Xc3 y3 vref3 az3 stb3 cmp3 vc3 0 comparator
Ccmp3 cmp3 0 3f

.option method=gear reltol=1e-4
.save v(vddi1) v(vddi2) v(vddi3) i(Vm1) i(Vm2)
+ v(xc1.bg) v(xc1.bx) v(xc1.bp) v(xc1.bm) v(xc1.vbn) v(xc1.bs) v(xc1.bsm) v(xc1.oa) v(xc1.ob)
+ v(xc2.bg) v(xc2.bx) v(xc2.bp) v(xc2.bm) v(xc2.vbn) v(xc2.bs) v(xc2.bsm) v(xc2.oa) v(xc2.ob)
+ v(xc3.bg) v(xc3.bx) v(xc3.bp) v(xc3.bm) v(xc3.vbn) v(xc3.bs) v(xc3.bsm) v(xc3.oa) v(xc3.ob)
+ @m.xc1.xla.msky130_fd_pr__nfet_01v8[id] @m.xc1.xlb.msky130_fd_pr__nfet_01v8[id]
+ @m.xc2.xla.msky130_fd_pr__nfet_01v8[id] @m.xc2.xlb.msky130_fd_pr__nfet_01v8[id]
+ @m.xc3.xla.msky130_fd_pr__nfet_01v8[id] @m.xc3.xlb.msky130_fd_pr__nfet_01v8[id]
+ @m.xc1.xbna.msky130_fd_pr__nfet_01v8[id] @m.xc1.xbnb.msky130_fd_pr__nfet_01v8[id]
+ @m.xc1.xbnc.msky130_fd_pr__nfet_01v8[id] @m.xc1.xbn1.msky130_fd_pr__nfet_01v8[id]

.control
set num_threads=1
* vectors die with their plot, so figures that outlive a run are kept as variables
set pkv = 0
set lov = 0
foreach run 1 2
  if $run eq 1
    tran 10n 141u 0 50n uic

    * load current per side: mean of XLA and XLB, nA
    let il1 = 0.5e9 * (@m.xc1.xla.msky130_fd_pr__nfet_01v8[id] + @m.xc1.xlb.msky130_fd_pr__nfet_01v8[id])
    let il2 = 0.5e9 * (@m.xc2.xla.msky130_fd_pr__nfet_01v8[id] + @m.xc2.xlb.msky130_fd_pr__nfet_01v8[id])
    meas tran ia1 avg @m.xc1.xla.msky130_fd_pr__nfet_01v8[id] from=36u to=40u
    meas tran ib1 avg @m.xc1.xlb.msky130_fd_pr__nfet_01v8[id] from=36u to=40u
    meas tran ifast avg il1 from=36u to=40u
    meas tran ilow avg il1 from=66u to=70u
    meas tran ihigh avg il1 from=136u to=140u
    meas tran islow avg il2 from=136u to=140u
    * bias and preamplifier current from VDDI: every branch ends in one of these nfets
    let ibr = @m.xc1.xbna.msky130_fd_pr__nfet_01v8[id] + @m.xc1.xbnb.msky130_fd_pr__nfet_01v8[id]
    let ibr = ibr + @m.xc1.xbnc.msky130_fd_pr__nfet_01v8[id] + @m.xc1.xbn1.msky130_fd_pr__nfet_01v8[id]
    let ibp = ibr + @m.xc1.xla.msky130_fd_pr__nfet_01v8[id] + @m.xc1.xlb.msky130_fd_pr__nfet_01v8[id]
    meas tran ibias avg ibp from=36u to=40u
    * the whole comparator's supply current, kit cells included, idle and zeroing
    meas tran icmp avg i(Vm1) from=36u to=40u

    * start-up: last rise through 90 % of the settled current, and last time outside +/-10 % of it,
    * fast ramp judged up to 41 us (before VDDI moves to 1.44 V)
    let early = time lt 41u
    let thr1 = 0.9 * ifast
    let thr2 = 0.9 * islow
    let w1 = il1 * early
    let d1 = abs(il1 / ifast - 1) * early
    let d2 = abs(il2 / islow - 1)
    meas tran tr1 when w1=thr1 rise=last
    meas tran tr2 when il2=thr2 rise=last
    meas tran ts1 when d1=0.1 cross=last
    meas tran ts2 when d2=0.1 cross=last

    let iside = 0.5e9 * (ia1 + ib1)
    let t90 = 1e6 * max(0, tr1 - 1u)
    let t90s = 1e6 * max(0, tr2 - 100u)
    let tset = 1e6 * max(0, ts1 - 1u)
    let tsets = 1e6 * max(0, ts2 - 100u)
    let ic = 1e9 * icmp
    let ib = 1e9 * ibias
    set iside = "$&iside"
    set ifast = "$&ifast"
    set ilow = "$&ilow"
    set ihigh = "$&ihigh"
    set islow = "$&islow"
    set t90 = "$&t90"
    set t90s = "$&t90s"
    set tset = "$&tset"
    set tsets = "$&tsets"
    set ic = "$&ic"
    set ib = "$&ib"
  else
    tran 1u 10.2m 0 1u uic

    * settled at the corner's VDDI, at 1.44 V on the way up, and the VDDI at which the load
    * current last rose through half its settled value
    let il3 = 0.5e9 * (@m.xc3.xla.msky130_fd_pr__nfet_01v8[id] + @m.xc3.xlb.msky130_fd_pr__nfet_01v8[id])
    meas tran idc avg il3 from=10.1m to=10.2m
    meas tran i144 find il3 when v(vddi3)=1.44 rise=1
    let thr3 = 0.5 * idc
    meas tran von3 find v(vddi3) when il3=thr3 rise=last
    set idc = "$&idc"
    set i144 = "$&i144"
    set von3 = "$&von3"
  end

  * largest voltage across two terminals of any bias device, the preamplifier loads and the
  * preamplifier inputs' drain to VDDI, every copy in both runs
  let pk = $pkv
  foreach k 1 2 3
    let vd = v(vddi{$k})
    let g = v(xc{$k}.bg)
    let x = v(xc{$k}.bx)
    let p = v(xc{$k}.bp)
    let m = v(xc{$k}.bm)
    let n = v(xc{$k}.vbn)
    let s = v(xc{$k}.bs)
    let sm = v(xc{$k}.bsm)
    let oa = v(xc{$k}.oa)
    let ob = v(xc{$k}.ob)
    let pk = max(pk, vecmax(abs(vd - g)))
    let pk = max(pk, vecmax(abs(vd - x)))
    let pk = max(pk, vecmax(abs(g - x)))
    let pk = max(pk, vecmax(abs(g - m)))
    let pk = max(pk, vecmax(abs(g)))
    let pk = max(pk, vecmax(abs(vd - p)))
    let pk = max(pk, vecmax(abs(p - m)))
    let pk = max(pk, vecmax(abs(p)))
    let pk = max(pk, vecmax(abs(m)))
    let pk = max(pk, vecmax(abs(m - x)))
    let pk = max(pk, vecmax(abs(vd - m)))
    let pk = max(pk, vecmax(abs(p - x)))
    let pk = max(pk, vecmax(abs(n - p)))
    let pk = max(pk, vecmax(abs(vd - n)))
    let pk = max(pk, vecmax(abs(n)))
    let pk = max(pk, vecmax(abs(p - s)))
    let pk = max(pk, vecmax(abs(g - s)))
    let pk = max(pk, vecmax(abs(s)))
    let pk = max(pk, vecmax(abs(s - n)))
    let pk = max(pk, vecmax(abs(s - sm)))
    let pk = max(pk, vecmax(abs(n - sm)))
    let pk = max(pk, vecmax(abs(sm)))
    let pk = max(pk, vecmax(abs(sm - m)))
    let pk = max(pk, vecmax(abs(vd - s)))
    let pk = max(pk, vecmax(abs(vd)))
    let pk = max(pk, vecmax(abs(oa - n)))
    let pk = max(pk, vecmax(abs(oa)))
    let pk = max(pk, vecmax(abs(ob - n)))
    let pk = max(pk, vecmax(abs(ob)))
    let pk = max(pk, vecmax(abs(vd - oa)))
    let pk = max(pk, vecmax(abs(vd - ob)))
  end
  set pkv = "$&pk"

  * lowest node of the bias, every copy in both runs (below 0 V means a node left the rails)
  let lo = $lov
  foreach k 1 2 3
    let lo = min(lo, vecmin(v(xc{$k}.bx)))
    let lo = min(lo, vecmin(v(xc{$k}.bg)))
    let lo = min(lo, vecmin(v(xc{$k}.bp)))
    let lo = min(lo, vecmin(v(xc{$k}.bm)))
    let lo = min(lo, vecmin(v(xc{$k}.vbn)))
    let lo = min(lo, vecmin(v(xc{$k}.bs)))
    let lo = min(lo, vecmin(v(xc{$k}.bsm)))
  end
  set lov = "$&lo"
end

let imin = min(min(min($ifast, $ilow), min($ihigh, $islow)), min($idc, $i144))
let imax = max(max(max($ifast, $ilow), max($ihigh, $islow)), max($idc, $i144))
let lomv = 1000 * $lov
echo "i_side_na = $iside"
echo "i_side_low_na = $ilow"
echo "i_side_high_na = $ihigh"
echo "i_side_slow_na = $islow"
echo "i_side_dc_na = $idc"
echo "i_side_dc_144_na = $i144"
echo "i_side_min_na = $&imin"
echo "i_side_max_na = $&imax"
echo "t90_us = $t90"
echo "t90_slow_us = $t90s"
echo "t_settle_us = $tset"
echo "t_settle_slow_us = $tsets"
echo "von_dc_v = $von3"
echo "vpair_v = $pkv"
echo "node_low_mv = $&lomv"
echo "i_bias_preamp_na = $ib"
echo "i_comparator_na = $ic"
.endc
.end
