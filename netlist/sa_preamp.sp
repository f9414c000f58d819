.subckt sa_preamp BLA BLB CS NBIAS VDD VSS

* TAIL SINK
* Ten 1 um units at L = 2 copy the NBIAS diode's own unit, so the 10 uA needs no ratio trim.
XMT0 CS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; 1 uA unit
XMT1 CS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT2 CS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT3 CS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT4 CS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT5 CS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT6 CS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT7 CS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT8 CS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT9 CS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BLEED REPLICA
* Eight tail units into 32 bleed fingers, so each 20-finger bleed carries 5 uA, the whole of
* half the tail. At a cell's flip point each diode then carries half the DAC's sum, about
* 0.46 uA at slow_cold, plus what the tail and the bleeds miss each other by, so its current
* and its gm are set by the DAC rather than by the difference of two mirrored currents near
* 5 uA. The replica has eight units and 32 fingers of L = 4, which halves the spread of the
* bleeds against the replica; what is left is mostly the tail's own mismatch, about 0.085 uA
* at slow_cold. The lower diode current raises the gain and the bit lines together.
XMRN0 BP NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRN1 BP NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRN2 BP NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRN3 BP NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRN4 BP NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRN5 BP NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRN6 BP NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRN7 BP NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRP0 BP BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78   ; the bleeds' own finger
XMRP1 BP BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRP2 BP BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRP3 BP BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRP4 BP BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRP5 BP BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRP6 BP BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRP7 BP BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRP8 BP BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRP9 BP BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRP10 BP BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRP11 BP BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRP12 BP BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRP13 BP BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRP14 BP BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRP15 BP BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRP16 BP BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRP17 BP BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRP18 BP BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRP19 BP BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRP20 BP BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRP21 BP BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRP22 BP BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRP23 BP BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRP24 BP BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRP25 BP BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRP26 BP BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRP27 BP BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRP28 BP BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRP29 BP BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRP30 BP BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRP31 BP BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78

* BLEEDS
* Separate fingers of one width, because the kit's models are binned by width and a single
* wide device does not carry 20/16 of a narrower replica.
XMBA0 BLA BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78   ; 20 fingers, 48 um2 a side
XMBA1 BLA BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMBA2 BLA BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMBA3 BLA BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMBA4 BLA BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMBA5 BLA BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMBA6 BLA BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMBA7 BLA BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMBA8 BLA BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMBA9 BLA BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMBA10 BLA BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMBA11 BLA BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMBA12 BLA BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMBA13 BLA BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMBA14 BLA BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMBA15 BLA BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMBA16 BLA BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMBA17 BLA BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMBA18 BLA BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMBA19 BLA BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMBB0 BLB BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMBB1 BLB BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMBB2 BLB BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMBB3 BLB BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMBB4 BLB BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMBB5 BLB BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMBB6 BLB BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMBB7 BLB BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMBB8 BLB BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMBB9 BLB BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMBB10 BLB BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMBB11 BLB BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMBB12 BLB BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMBB13 BLB BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMBB14 BLB BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMBB15 BLB BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMBB16 BLB BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMBB17 BLB BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMBB18 BLB BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMBB19 BLB BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78

* DIODE LOADS
* Two 1.6/3 lvt fingers a side, as drawn. A diode's threshold reaches the cell gates divided by
* the gain, and four times the area of 0.8/1.5 fingers halves that share of the untrimmed
* offset. The longer lvt device has a threshold about 20 mV higher, which the bleed at half the
* tail more than returns to the bit lines. The W/L of 1.07 keeps the gain near 9 at slow_cold.
XMLA0 BLA BLA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.6 l=3 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMLA1 BLA BLA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.6 l=3 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMLB0 BLB BLB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.6 l=3 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMLB1 BLB BLB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.6 l=3 ad=0.464 as=0.464 pd=3.78 ps=3.78

.ends sa_preamp
