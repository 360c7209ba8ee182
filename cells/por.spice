* por: power-on reset, thick-oxide VDD detector (Vgs_n + Vsg_p against a native current), buf_1 output on VDDI
.subckt por VDD VDDI VSS RSTN
* sense chain: NMOS diode from VDD, then PMOS with gate at VSS; conducts once VDD > Vgs_n + Vsg_p
XN1 VDD VDD m m sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
* XN1 sits in its own p-well (body at m) inside a deep n-well at VDD
XDW m VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=30e-12 perim=22e-6
XP2 x VSS m m sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* native pull-down, Vgs = 0: its current rises where the thresholds fall, so the trip holds across corners
XN0 x VSS VSS VSS sky130_fd_pr__nfet_05v0_nvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* hysteresis: a second native, switched out once released (trip down about 80 mV lower)
XN3 x VSS h VSS sky130_fd_pr__nfet_05v0_nvt w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
XS h xb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* first inverter on VDD: low threshold (strong NMOS) since x rises only to VDD - Vgs_n
XI1P xb x VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI1N xb x VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* holds xb with VDD while VDD is below the PMOS threshold
XCX xb VDD sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* second inverter on VDDI: level to VDDI (thick gate takes xb up to VDD)
XI2P r xb VDDI VDDI sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2N r xb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* output: kit buffer on VDDI
XO r VSS VSS VDDI VDDI RSTN sky130_fd_sc_hd__buf_1
.ends por
