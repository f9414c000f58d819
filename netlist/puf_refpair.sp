.subckt puf_refpair BLA BLB GRA GRB WLR WLX CS VSS

* CROSS-QUAD PAIR
* Units A1 B1 over B2 A2, so each device lies on one diagonal, and two units give each
* device about 100 um2. The units are drawn at W/L = 0.72 rather than the cell's 2.8, because
* the short cell is velocity-limited and a long device at its W/L has 1.54 times its gm at
* 5 uA. At 0.72 the gain from these gates to the bit lines is within 3 % of a cell's at
* every corner, so an offset nulled at these gates is nulled at a cell's.
XMA1 NA GRA CS VSS sky130_fd_pr__nfet_01v8 w=6.0 l=8.33 ad=1.74 as=1.74 pd=12.58 ps=12.58   ; cell gm at 5 uA, 50 um2 unit
XMB1 NB GRB CS VSS sky130_fd_pr__nfet_01v8 w=6.0 l=8.33 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMB2 NB GRB CS VSS sky130_fd_pr__nfet_01v8 w=6.0 l=8.33 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMA2 NA GRA CS VSS sky130_fd_pr__nfet_01v8 w=6.0 l=8.33 ad=1.74 as=1.74 pd=12.58 ps=12.58

* CASCODES
* Wide lvt cascodes need the least of VCASC, which leaves the pair 0.3 V or more across it
* at slow_cold. With minimum nfet_01v8 cascodes it had 0.15 V, out of saturation, and their
* own mismatch reached the pair's current as a reference offset of several mV.
* Each cascode is two 2/0.5 fingers on one shared drain, written as drawn because the
* model bins by width.
XMCA1 BLA WLR NA VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.29 as=0.58 pd=2.29 ps=4.58   ; drain shared on the bit line
XMCA2 BLA WLR NA VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.29 as=0.58 pd=2.29 ps=4.58
XMCB1 BLB WLR NB VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.29 as=0.58 pd=2.29 ps=4.58
XMCB2 BLB WLR NB VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.29 as=0.58 pd=2.29 ps=4.58

* EXCHANGED CASCODES
* The same cascodes again with the drains crossed, so a search read through them sees the
* pair's own offset with its sign turned, and the mean of the two searches cancels it.
XMXA1 BLB WLX NA VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.29 as=0.58 pd=2.29 ps=4.58
XMXA2 BLB WLX NA VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.29 as=0.58 pd=2.29 ps=4.58
XMXB1 BLA WLX NB VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.29 as=0.58 pd=2.29 ps=4.58
XMXB2 BLA WLX NB VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.29 as=0.58 pd=2.29 ps=4.58

.ends puf_refpair
