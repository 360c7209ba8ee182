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
* time-step limit: 10 ns where nothing switches; the truncation test shortens the steps at the
* edges of the phases (decisions against 0.5 ns: docs/notes/comparator-bench-time.md)
set tmax = 10n
* source steps for the far end of the bracket, tried in turn: about 2 mV of dVOUT (5 sigma of
* offset), then 25 mV (about 10 mV of dVOUT) if the narrow one gives the no-input decision too
set abr = ( 5.1e-3 0.025 )
* the bisection ends at an interval of at most 0.05 mV of dVOUT
set res = 5e-5

* no input: droop of Y over the hold, energy per 2 us step (sampler, comparator and the three
* buffers, from VDDI) and the first decision, which is one end of the bracket
alterparam astep = 0
reset
tran 0.5n 4.95u 0 $tmax
meas tran y_start find v(y) at=3.52u
meas tran y_end find v(y) at=4.49u
let droop = 1000 * abs(y_end - y_start)
let psup = v(vddi) * i(Vsup)
meas tran e_step integ psup from=1.5u to=3.5u
* VOUT's own change over the hold with no input (the sampler's reset kick), left out of the gain
meas tran vz_a find v(vout) at=3.5u
meas tran vz_b find v(vout) at=4.5u
let dv0 = vz_b - vz_a
set dv0 = "$&dv0"
let epj = 1e12 * e_step
let half = 0.5 * v(vddi)[0]
let cz = v(cmp)[length(v(cmp)) - 1] gt half
set half = "$&half"
set cz = "$&cz"
echo "droop_mv = $&droop"
echo "e_step_pj = $&epj"

* bracket: a step on the side opposite the no-input decision (negative if CMP was high) must
* give the other decision, so that the bracket holds both; a step that still gives the no-input
* decision becomes the near end. gainv maps the source step to dVOUT, VOUT at the strobe minus
* VOUT at the release, less that change with no input
set near = 0
set far = 0
set cfar = $cz
set gainv = 0
foreach a $abr
  if $cfar eq $cz
    set near = $far
    if $cz
      let as = -$a
    else
      let as = $a
    end
    set far = "$&as"
    alterparam astep = $far
    reset
    tran 0.5n 4.95u 0 $tmax
    meas tran vo_a find v(vout) at=3.5u
    meas tran vo_b find v(vout) at=4.5u
    let gainv = (vo_b - vo_a - $dv0) / $far
    set gainv = "$&gainv"
    let cf = v(cmp)[length(v(cmp)) - 1] gt $half
    set cfar = "$&cf"
  end
end

* bisection on the source step down to res of dVOUT, at most 12 runs
if $cz
  set lo = $far
  set hi = $near
  set clo = $cfar
  set chi = $cz
else
  set lo = $near
  set hi = $far
  set clo = $cz
  set chi = $cfar
end
let span = ($hi - $lo) * $gainv
set span = "$&span"
set tries = 0
if $chi and not $clo
  dowhile $span gt $res and $tries lt 12
    let mid = 0.5 * ($lo + $hi)
    set mid = "$&mid"
    alterparam astep = $mid
    reset
    tran 0.5n 4.95u 0 $tmax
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
end
let off = 1000 * $gainv * 0.5 * ($lo + $hi)
* offset_mv: the dVOUT at which CMP flips
if $chi and not $clo and $span le $res
  echo "offset_mv = $&off"
else
  echo "no offset: decisions $clo at $lo and $chi at $hi (source steps), last interval $span V"
end
echo "bisection: gain $gainv, last interval $lo to $hi (source steps), $tries runs"
.endc
.end
