* puf_core, extracted by Magic
.subckt puf_core BLA BLB LCLK VDD VSS
X0 xlatch_pa BLA xlatch_tail VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X1 xlatch_pb BLB xlatch_tail VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X2 xlatch_clkb LCLK VDD VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
Cw1 BLA xlatch_clkb 3e-16
Cw2 xlatch_clkb BLA 0.1f
Cw3 BLB xlatch_clkb
+ 1.5e-16
Cw4 xlatch_clkb xlatch_pa 1.2f
Cw5 xlatch_pb xlatch_clkb 2e-16
Cw6 BLA BLB 9e-16
Cw7 BLA VSS 7e-14
.ends

.subckt other BLA xlatch_clkb
C1 BLA xlatch_clkb 5p
.ends
