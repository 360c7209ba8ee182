* run at ss, 1.62 V, 0 C, res high, cap high
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_high.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/ss.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/ss/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_high__cap_high.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_high__cap_high__lin.spice
.option seed=1 
.temp 0
.param vdd=1.62
.include cells.spice
.subckt logic_load IN VDDI VSS
X1 IN VSS VSS VDDI VDDI n1 sky130_fd_sc_hd__inv_2
X2 n1 VSS VSS VDDI VDDI n2 sky130_fd_sc_hd__inv_2
X3 n2 VSS VSS VDDI VDDI n3 sky130_fd_sc_hd__inv_2
X4 n3 VSS VSS VDDI VDDI n4 sky130_fd_sc_hd__inv_2
X5 n4 VSS VSS VDDI VDDI n5 sky130_fd_sc_hd__inv_2
X6 n5 VSS VSS VDDI VDDI n6 sky130_fd_sc_hd__inv_2
X7 n6 VSS VSS VDDI VDDI n7 sky130_fd_sc_hd__inv_2
X8 n7 VSS VSS VDDI VDDI n8 sky130_fd_sc_hd__inv_2
X9 n8 VSS VSS VDDI VDDI n9 sky130_fd_sc_hd__inv_2
X10 n9 VSS VSS VDDI VDDI n10 sky130_fd_sc_hd__inv_2
X11 n10 VSS VSS VDDI VDDI n11 sky130_fd_sc_hd__inv_2
X12 n11 VSS VSS VDDI VDDI n12 sky130_fd_sc_hd__inv_2
X13 n12 VSS VSS VDDI VDDI n13 sky130_fd_sc_hd__inv_2
X14 n13 VSS VSS VDDI VDDI n14 sky130_fd_sc_hd__inv_2
X15 n14 VSS VSS VDDI VDDI n15 sky130_fd_sc_hd__inv_2
X16 n15 VSS VSS VDDI VDDI n16 sky130_fd_sc_hd__inv_2
X17 n16 VSS VSS VDDI VDDI n17 sky130_fd_sc_hd__inv_2
X18 n17 VSS VSS VDDI VDDI n18 sky130_fd_sc_hd__inv_2
X19 n18 VSS VSS VDDI VDDI n19 sky130_fd_sc_hd__inv_2
X20 n19 VSS VSS VDDI VDDI n20 sky130_fd_sc_hd__inv_2
C1 n1 VSS 10f
C2 n2 VSS 10f
C3 n3 VSS 10f
C4 n4 VSS 10f
C5 n5 VSS 10f
C6 n6 VSS 10f
C7 n7 VSS 10f
C8 n8 VSS 10f
C9 n9 VSS 10f
C10 n10 VSS 10f
C11 n11 VSS 10f
C12 n12 VSS 10f
C13 n13 VSS 10f
C14 n14 VSS 10f
C15 n15 VSS 10f
C16 n16 VSS 10f
C17 n17 VSS 10f
C18 n18 VSS 10f
C19 n19 VSS 10f
C20 n20 VSS 10f
.ends logic_load
Vclk clk 0 PULSE(0 1.5 4u 1n 1n 499n 1u 20)
.param iact=0.2u
Vs1 s1 0 1.62
Rs1 s1 vdd1 100
Cs1 vdd1 0 5p
Xr1 vdd1 vddi1 q1 vddi
Vq1 q1 0 0
Rc1 clk in1 1k
Xl1 in1 vddi1 0 logic_load
Il1 vddi1 0 PWL(0 0 4u 0 4.01u {iact} 24u {iact} 24.01u 0)
Vs2 s2 0 {vdd}
Rs2 s2 vdd2 100
Cs2 vdd2 0 5p
Xr2 vdd2 vddi2 q2 vddi
Vq2 q2 0 0
Rc2 clk in2 1k
Xl2 in2 vddi2 0 logic_load
Il2 vddi2 0 PWL(0 0 4u 0 4.01u {iact} 24u {iact} 24.01u 0)
Vs3 s3 0 1.98
Rs3 s3 vdd3 100
Cs3 vdd3 0 5p
Xr3 vdd3 vddi3 q3 vddi
Vq3 q3 0 0
Rc3 clk in3 1k
Xl3 in3 vddi3 0 logic_load
Il3 vddi3 0 PWL(0 0 4u 0 4.01u {iact} 24u {iact} 24.01u 0)
Vs4 s4 0 PWL(0 0 10u {vdd})
Rs4 s4 vdd4 100
Cs4 vdd4 0 5p
Xr4 vdd4 vddi4 0 vddi
Rc4 0 in4 1k
Xl4 in4 vddi4 0 logic_load
.control
set num_threads=1
tran 2n 25u
meas tran mn1 min v(vddi1) from=4u to=24u
meas tran mn2 min v(vddi2) from=4u to=24u
meas tran mn3 min v(vddi3) from=4u to=24u
meas tran mx1 max v(vddi1) from=0 to=25u
meas tran mx2 max v(vddi2) from=0 to=25u
meas tran mx3 max v(vddi3) from=0 to=25u
meas tran pr1 find v(vddi1) at=22.99u
meas tran pr2 find v(vddi2) at=22.99u
meas tran pr3 find v(vddi3) at=22.99u
meas tran lr1 min v(vddi1) from=23u to=23.3u
meas tran lr2 min v(vddi2) from=23u to=23.3u
meas tran lr3 min v(vddi3) from=23u to=23.3u
meas tran pf1 find v(vddi1) at=23.49u
meas tran pf2 find v(vddi2) at=23.49u
meas tran pf3 find v(vddi3) at=23.49u
meas tran lf1 min v(vddi1) from=23.5u to=23.8u
meas tran lf2 min v(vddi2) from=23.5u to=23.8u
meas tran lf3 min v(vddi3) from=23.5u to=23.8u
meas tran iq1 avg i(Vq1) from=1u to=4u
meas tran iq2 avg i(Vq2) from=1u to=4u
meas tran iq3 avg i(Vq3) from=1u to=4u
meas tran it1 avg i(Vs1) from=1u to=4u
meas tran it3 avg i(Vs3) from=1u to=4u
meas tran ia2 avg i(Vs2) from=14u to=24u
meas tran tst when v(vddi4)=1.3 rise=1
let vmin = min(min(mn1, mn2), mn3)
let vmax = max(max(mx1, mx2), mx3)
let d1 = max(pr1 - lr1, pf1 - lf1)
let d2 = max(pr2 - lr2, pf2 - lf2)
let d3 = max(pr3 - lr3, pf3 - lf3)
let droop = 1e3 * max(max(d1, d2), d3)
let iq = 1e9 * max(max(iq1, iq2), iq3)
let itot = -1e9 * min(it1, it3)
let iact = -1e6 * ia2
let tstart = 1e6 * tst
echo "vddi_min_v = $&vmin"
echo "vddi_max_v = $&vmax"
echo "vddi_162_min_v = $&mn1"
echo "vddi_198_max_v = $&mx3"
echo "iq_na = $&iq"
echo "idle_supply_na = $&itot"
echo "active_supply_ua = $&iact"
echo "droop_mv = $&droop"
echo "vddi_start_us = $&tstart"
.endc
.param vdd=1.62
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.param signoff_spare0=0 signoff_spare1=0 signoff_spare2=0 signoff_spare3=0 signoff_spare4=0 signoff_spare5=0 signoff_spare6=0 signoff_spare7=0 signoff_spare8=0 signoff_spare9=0 signoff_spare10=0 signoff_spare11=0 signoff_spare12=0 signoff_spare13=0 signoff_spare14=0 signoff_spare15=0 signoff_spare16=0 signoff_spare17=0 signoff_spare18=0 signoff_spare19=0 signoff_spare20=0 signoff_spare21=0 signoff_spare22=0 signoff_spare23=0 signoff_spare24=0 signoff_spare25=0 signoff_spare26=0 signoff_spare27=0 signoff_spare28=0 signoff_spare29=0 signoff_spare30=0 signoff_spare31=0 signoff_spare32=0 signoff_spare33=0 signoff_spare34=0 signoff_spare35=0 signoff_spare36=0 signoff_spare37=0 signoff_spare38=0 signoff_spare39=0 signoff_spare40=0 signoff_spare41=0 signoff_spare42=0 signoff_spare43=0 signoff_spare44=0 signoff_spare45=0 signoff_spare46=0 signoff_spare47=0 signoff_spare48=0 signoff_spare49=0 signoff_spare50=0 signoff_spare51=0 signoff_spare52=0 signoff_spare53=0 signoff_spare54=0 signoff_spare55=0 signoff_spare56=0 signoff_spare57=0 signoff_spare58=0 signoff_spare59=0 signoff_spare60=0 signoff_spare61=0 signoff_spare62=0 signoff_spare63=0 signoff_spare64=0 signoff_spare65=0 signoff_spare66=0 signoff_spare67=0 signoff_spare68=0 signoff_spare69=0 signoff_spare70=0 signoff_spare71=0 signoff_spare72=0 signoff_spare73=0 signoff_spare74=0 signoff_spare75=0 signoff_spare76=0 signoff_spare77=0 signoff_spare78=0 signoff_spare79=0 signoff_spare80=0 signoff_spare81=0 signoff_spare82=0 signoff_spare83=0 signoff_spare84=0 signoff_spare85=0 signoff_spare86=0 signoff_spare87=0 signoff_spare88=0 signoff_spare89=0 signoff_spare90=0 signoff_spare91=0 signoff_spare92=0 signoff_spare93=0 signoff_spare94=0 signoff_spare95=0 signoff_spare96=0 signoff_spare97=0 signoff_spare98=0 signoff_spare99=0
.end
