search_cosim_check: search logic in d_cosim between kit standard cells

* VDDI stand-in: bench source through 1 kOhm with 100 pF of rail decap
.param vddi={min(vdd, 1.9)}
vvddi vddi_src 0 {vddi}
rvddi vddi_src vddi 1k
cvddi vddi 0 100p

* start code 8, wait shortened to 16 clocks
.include benches/lib/search_cosim.spice
.model search_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/search_w16_s8.vvp"]

* clock: 1 MHz + 100 ppm, 1 kOhm source
.param period={1/1.0001meg}
vcki cki_src 0 pulse(0 {vddi} 0.5u 1n 1n {period/2 - 1n} {period})
rcki cki_src cki 1k
xckbuf cki 0 0 vddi vddi ck sky130_fd_sc_hd__buf_2

* reset released at 2 us
vrst rst_src 0 pwl(0 0 2u 0 2.001u {vddi})
rrst rst_src rsti 1k
xrstbuf rsti 0 0 vddi vddi rstn sky130_fd_sc_hd__buf_2

* Verdicts through an inverter, set 1.2 us into each step: trial 9 worse, back at 8 (ignored),
* 7 better, 6 better, 5 worse, so the search ends at 6 after 5 steps.
vcmp cmp_src 0 pwl(0 0 19.7u 0 19.701u {vddi} 21.7u {vddi} 21.701u 0 27.7u 0 27.701u {vddi})
rcmp cmp_src cmpi 1k
xcmpinv cmpi 0 0 vddi vddi cmp sky130_fd_sc_hd__inv_1

xlogic ck rstn cmp l_code0 l_code1 l_code2 l_code3 l_done l_rst_s l_az l_stb vddi search_cosim
+ vth={vddi/2} vhigh=1.8

* drivers as in the analog top, each loaded by an estimated switch gate and wire
xd0 l_code0 0 0 vddi vddi d0 sky130_fd_sc_hd__buf_2
xd1 l_code1 0 0 vddi vddi d1 sky130_fd_sc_hd__buf_2
xd2 l_code2 0 0 vddi vddi d2 sky130_fd_sc_hd__buf_2
xd3 l_code3 0 0 vddi vddi d3 sky130_fd_sc_hd__buf_2
xdrst l_rst_s 0 0 vddi vddi rst_s sky130_fd_sc_hd__buf_2
xdaz l_az 0 0 vddi vddi az sky130_fd_sc_hd__buf_2
xdstb l_stb 0 0 vddi vddi stb sky130_fd_sc_hd__buf_2
cd0 d0 0 20f
cd1 d1 0 20f
cd2 d2 0 20f
cd3 d3 0 20f
crst rst_s 0 20f
caz az 0 20f
cstb stb 0 20f

.control
set num_threads=1
save ck rstn cmp d0 d1 d2 d3 l_done rst_s az stb vddi
tran 5n 34u

meas tran d0_end find v(d0) at=33u
meas tran d1_end find v(d1) at=33u
meas tran d2_end find v(d2) at=33u
meas tran d3_end find v(d3) at=33u
meas tran done_end find v(l_done) at=33u
meas tran t_first when v(rst_s)={vddi/2} fall=1
meas tran t_done when v(l_done)=0.9 rise=1

let half = vddi[0] / 2
let bit0 = d0_end gt half
let bit1 = d1_end gt half
let bit2 = d2_end gt half
let bit3 = d3_end gt half
let final_code = bit0 + 2 * bit1 + 4 * bit2 + 8 * bit3
let done = done_end gt 0.9

* stb pulses up to done
let high = v(stb) gt half
let count = length(high)
let rises = high[1, count - 1] - high[0, count - 2]
let steps = mean(rises gt 0.5) * (count - 1)

let first_step_us = t_first * 1e6
let done_time_us = t_done * 1e6
let mismatch = (final_code ne 6) + (done ne 1) + (steps ne 5)
echo "final_code = $&final_code"
echo "done = $&done"
echo "steps = $&steps"
echo "first_step_us = $&first_step_us"
echo "done_time_us = $&done_time_us"
echo "cosim_mismatch = $&mismatch"
.endc
.end
