* cki_buffer: thick-oxide clock input on VDD, thick level-down inverter on VDDI, kit clock buffer on VDDI
.subckt cki_buffer CKI CK VDD VDDI VSS
* input inverter on VDD: threshold near VDD/2 (the 0/VDD swing's middle), long L caps the crowbar
XAP a CKI VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XAN a CKI VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* level-down inverter on VDDI: thick gates take a up to VDD; fast edge in, little crowbar
XBP b a VDDI VDDI sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XBN b a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* output: kit clock buffer on VDDI
XO b VSS VSS VDDI VDDI CK sky130_fd_sc_hd__clkbuf_1
.ends cki_buffer
