* sbg_stage: one self-biased-gate Dickson stage (clamp M2, pump M1)
.subckt sbg_stage RF DCIN DCOUT DNW VSS
* coupling: n1 pumps, g is the pump's self-biased gate; CF2/CF1 ~ C(g)/C(n1) so both swing alike
XCF1 RF n1 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCF2 RF g sky130_fd_pr__cap_mim_m3_1 w=9 l=9
* hold DCOUT against DCIN (ripple at 100 kOhm ~ 45 uA / (915 MHz * 1 pF))
XCD DCOUT DCIN sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* clamp: well at DCIN (its source while blocking); gate at DCOUT compensates Vth by one stage step
XM2 DCIN DCOUT n1 DCIN sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* pump: well at n1 (its source while blocking, R8); gate AC-coupled, DC from the bias divider
XM1 n1 g DCOUT n1 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* bias divider upper leg: M4 diode-connected from DCOUT, M3 with Vgs = 0 into g (back to back, leakage only)
XM4 DCOUT DCOUT mid n1 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3 mid g g n1 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* lower leg and start-up: diode-connected from n1, lifts g to n1 - Vth within cycles, leaks back once settled
XM5 n1 n1 g n1 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
* isolated p-wells in the deep n-well (at DNW): one at n1 (M1, M3, M4, M5), one at DCIN (M2)
XDW1 n1 DNW sky130_fd_pr__model__parasitic__diode_pw2dn area=60e-12 perim=32e-6
XDW2 DCIN DNW sky130_fd_pr__model__parasitic__diode_pw2dn area=30e-12 perim=22e-6
.ends sbg_stage
