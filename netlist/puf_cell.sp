.subckt puf_cell BLA BLB GA GB WL CS VSS

* MISMATCH PAIR
XMA NA GA CS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum size, its Vth mismatch is the key
XMB NB GB CS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; mirror of MA

* CASCODES
* lvt, so the pair keeps 0.25 V or more across it at slow_cold when its gate common mode sits
* 120 mV above the ladder's, as it does for a cell with a low pair-average threshold. With
* nfet_01v8 cascodes it had 0.13 V there, and the gain fell by a fifth.
XMCA BLA WL NA VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum drain junction on the bit line
XMCB BLB WL NB VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; mirror of MCA

.ends puf_cell
