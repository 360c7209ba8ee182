* comparator: offset of sampler and comparator referred to dVOUT, droop of Y, energy per step
.param vddi = {min(vdd, 1.9)}
.param vout0 = 4.0
.param astep = 0

* VDDI: bench source through 1 kOhm with 50 pF of rail decap standing in for the vddi block
Vrail rail 0 {vddi}
Rrail rail vddi_f 1k
Crail vddi_f 0 50p
Vsup vddi_f vddi 0

* VOUT node: 100 kOhm || 20 pF, driven as a Thevenin source that steps by astep at the release
Vsrc vsrc 0 PWL(0 {vout0} 3.5u {vout0} 3.501u {vout0 + astep})
Rout vsrc vout 100k
Cout vout 0 20p

* phases from the logic side: a zeroing, one step with no input, then the trial step
Vrst rst_in 0 PWL(0 {vddi} 1.5u {vddi} 1.501u 0 3.0u 0 3.001u {vddi} 3.5u {vddi} 3.501u 0)
Vstb stb_in 0 PWL(0 0 2.5u 0 2.501u {vddi} 3.0u {vddi} 3.001u 0 4.5u 0 4.501u {vddi})
Xbr rst_in 0 0 vddi vddi rst_s sky130_fd_sc_hd__buf_2
Xba rst_in 0 0 vddi vddi az sky130_fd_sc_hd__buf_2
Xbs stb_in 0 0 vddi vddi stb sky130_fd_sc_hd__buf_2

Xs vout y vref rst_s vddi 0 dvout_sampler
Xc y vref az stb cmp vddi 0 comparator
* the logic's input
Ccmp cmp 0 3f

* defined start for the comparator's SR latch (an operating point would leave it balanced)
.ic v(xc.sq)=0 v(xc.sqb)={vddi}

.option method=gear reltol=1e-4
.save v(vout) v(y) v(vddi) v(cmp) i(Vsup)

.control
set num_threads=1
* vectors die with their plot, so values that outlive a run are kept as variables
set amax = 0.025

* no input: droop of Y over the hold, energy per 2 us step (sampler, comparator and the three
* buffers, from VDDI) and the first decision
alterparam astep = 0
reset
tran 0.5n 4.95u
meas tran y_start find v(y) at=3.52u
meas tran y_end find v(y) at=4.49u
let droop = 1000 * abs(y_end - y_start)
let psup = v(vddi) * i(Vsup)
meas tran e_step integ psup from=1.5u to=3.5u
let epj = 1e12 * e_step
let half = 0.5 * v(vddi)[0]
let cz = v(cmp)[length(v(cmp)) - 1] gt half
set half = "$&half"
set cz = "$&cz"
echo "droop_mv = $&droop"
echo "e_step_pj = $&epj"

* bracket: the largest steps must give both decisions; gainv maps the source step to dVOUT,
* VOUT at the strobe minus VOUT at the release
alterparam astep = $amax
reset
tran 0.5n 4.95u
meas tran vo_a find v(vout) at=3.5u
meas tran vo_b find v(vout) at=4.5u
let gainv = (vo_b - vo_a) / $amax
set gainv = "$&gainv"
let chi = v(cmp)[length(v(cmp)) - 1] gt $half
set chi = "$&chi"
let aneg = -$amax
alterparam astep = $&aneg
reset
tran 0.5n 4.95u
let clo = v(cmp)[length(v(cmp)) - 1] gt $half
set clo = "$&clo"

* bisection on the source step down to 0.05 mV of dVOUT, at most 12 runs
let lo = -$amax
let hi = $amax
if $cz
  let hi = 0
else
  let lo = 0
end
set lo = "$&lo"
set hi = "$&hi"
let span = ($hi - $lo) * $gainv
set span = "$&span"
set tries = 0
dowhile $span gt 5e-5 and $tries lt 12
  let mid = 0.5 * ($lo + $hi)
  set mid = "$&mid"
  alterparam astep = $mid
  reset
  tran 0.5n 4.95u
  let cm = v(cmp)[length(v(cmp)) - 1] gt $half
  if cm
    set hi = $mid
  else
    set lo = $mid
  end
  let span = ($hi - $lo) * $gainv
  set span = "$&span"
  let tries = $tries + 1
  set tries = "$&tries"
end
let off = 1000 * $gainv * 0.5 * ($lo + $hi)
* offset_mv: the dVOUT at which CMP flips
if $chi and not $clo and $span le 5e-5
  echo "offset_mv = $&off"
else
  echo "no offset: decisions $chi at +amax and $clo at -amax, last interval $span V"
end
.endc
.end
