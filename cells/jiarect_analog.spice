* jiarect_analog: RF harvester front end, match bank, rectifier, search analog and rails
.subckt jiarect_analog RFIN VOUT VDD VSS CKI CK RSTN CMP D0 D1 D2 D3 RST_S AZ STB
* RF path
Xbank RFIN bd0 bd1 bd2 bd3 VDDI VSS match_bank
Xrect RFIN VOUT VSS sbg_rectifier

* output hold, 20 pF (C_OUT) with its stack's DC path
Xhold VOUT VSS output_hold

* rails
Xvddi VDD VDDI VSS vddi
Xpor VDD VDDI VSS RSTN por
* rail decaps, bottom plates (c1) on VSS: no load to add
XCDD VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCDI VDDI VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* clock input
Xcki CKI CK VDD VDDI VSS cki_buffer

* search analog
Xsamp VOUT y vref brst VDDI VSS dvout_sampler
Xcmp y vref baz bstb CMP VDDI VSS comparator

* drivers from the logic, on VDDI; outputs are named apart from the ports, since SPICE
* names ignore case
XB0 D0 VSS VSS VDDI VDDI bd0 sky130_fd_sc_hd__buf_2
XB1 D1 VSS VSS VDDI VDDI bd1 sky130_fd_sc_hd__buf_2
XB2 D2 VSS VSS VDDI VDDI bd2 sky130_fd_sc_hd__buf_2
XB3 D3 VSS VSS VDDI VDDI bd3 sky130_fd_sc_hd__buf_2
XBR RST_S VSS VSS VDDI VDDI brst sky130_fd_sc_hd__buf_2
XBA AZ VSS VSS VDDI VDDI baz sky130_fd_sc_hd__buf_2
XBS STB VSS VSS VDDI VDDI bstb sky130_fd_sc_hd__buf_2
.ends jiarect_analog
