* Search logic as d_cosim (Icarus), bridged to VDDI-level nets

* The including deck defines the model search_logic with the compiled parameter set it uses, e.g.
*   .model search_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/search_w16_s8.vvp"]
* Outputs L_* are ideal levels and must reach the analog circuit only through kit standard cells.
.subckt search_cosim CK RSTN CMP L_CODE0 L_CODE1 L_CODE2 L_CODE3 L_DONE L_RST_S L_AZ L_STB
+ VDDI vth=0.9 vhigh=1.8 cload=5f

* input pin and wire load
cck CK 0 {cload}
crstn RSTN 0 {cload}
ccmp CMP 0 {cload}

* One threshold and no undefined band: a clock passing through X would clock the ripple
* counter twice.
ain [CK RSTN CMP] [d_clk d_rst_n d_cmp] search_in
.model search_in adc_bridge in_low={vth} in_high={vth} rise_delay=1n fall_delay=1n

* ports in declaration order, code MSB first
alogic [d_clk d_rst_n d_cmp] [d_code3 d_code2 d_code1 d_code0 d_done d_rst_s d_az d_stb]
+ search_logic

aout [d_code0 d_code1 d_code2 d_code3 d_done d_rst_s d_az d_stb]
+ [a_code0 a_code1 a_code2 a_code3 L_DONE a_rst_s a_az a_stb] search_out
.model search_out dac_bridge out_low=0 out_high={vhigh} out_undef={vhigh/2}
+ t_rise=1n t_fall=1n

* The logic runs on VDDI, so every line that reaches the analog top stands at VDDI's level, not
* at the bridge's fixed vhigh (at ff_hot VDD and a fixed level would be 1.98 V on 1.8 V gates):
* each passes a kit buffer on VDDI, as the logic's own output cells would. L_DONE is the bench's
* own monitor and stays at vhigh. (Lines scaled by v(VDDI) in B-sources stopped a whole-circuit
* search at tt on "timestep too small" at the first strobe.)
xcode0 a_code0 0 0 VDDI VDDI L_CODE0 sky130_fd_sc_hd__buf_1
xcode1 a_code1 0 0 VDDI VDDI L_CODE1 sky130_fd_sc_hd__buf_1
xcode2 a_code2 0 0 VDDI VDDI L_CODE2 sky130_fd_sc_hd__buf_1
xcode3 a_code3 0 0 VDDI VDDI L_CODE3 sky130_fd_sc_hd__buf_1
xrsts a_rst_s 0 0 VDDI VDDI L_RST_S sky130_fd_sc_hd__buf_1
xaz a_az 0 0 VDDI VDDI L_AZ sky130_fd_sc_hd__buf_1
xstb a_stb 0 0 VDDI VDDI L_STB sky130_fd_sc_hd__buf_1

.ends search_cosim
