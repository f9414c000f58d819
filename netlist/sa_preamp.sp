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
* Four tail units into 16 bleed fingers, so each 19-finger bleed carries 4.75 uA, 95 % of half
* the tail. The diodes take the rest of a branch (half the tail and half the DAC), 0.5 to 0.7 uA
* at every corner. Bleeds fed from a fixed PMOS reference left the diodes anywhere between 0.1 and
* 0.9 uA and the bleeds in triode at 125 C.
XMRN0 BP NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRN1 BP NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRN2 BP NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRN3 BP NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRP0 BP BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78   ; the bleeds' own finger
XMRP1 BP BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRP2 BP BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRP3 BP BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRP4 BP BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRP5 BP BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRP6 BP BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRP7 BP BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRP8 BP BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRP9 BP BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRP10 BP BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRP11 BP BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRP12 BP BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRP13 BP BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRP14 BP BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMRP15 BP BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78

* BLEEDS
* Separate fingers of one width, because the kit's models are binned by width and a single
* wide device does not carry 19/8 of a narrower replica.
XMBA0 BLA BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78   ; 19 fingers, 23 um2 a side
XMBA1 BLA BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMBA2 BLA BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMBA3 BLA BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMBA4 BLA BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMBA5 BLA BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMBA6 BLA BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMBA7 BLA BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMBA8 BLA BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMBA9 BLA BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMBA10 BLA BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMBA11 BLA BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMBA12 BLA BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMBA13 BLA BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMBA14 BLA BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMBA15 BLA BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMBA16 BLA BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMBA17 BLA BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMBA18 BLA BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMBB0 BLB BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMBB1 BLB BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMBB2 BLB BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMBB3 BLB BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMBB4 BLB BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMBB5 BLB BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMBB6 BLB BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMBB7 BLB BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMBB8 BLB BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMBB9 BLB BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMBB10 BLB BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMBB11 BLB BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMBB12 BLB BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMBB13 BLB BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMBB14 BLB BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMBB15 BLB BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMBB16 BLB BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMBB17 BLB BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMBB18 BLB BP VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78

* DIODE LOADS
* A 1.2/1.5 lvt diode at 0.5 to 0.7 uA runs near strong inversion, so its gm sets a gain of 7.5
* to 11 with the cell, and its Vsg keeps the bit lines above 0.8 V at slow_cold and the bleeds
* saturated at fast_hot.
XMLA BLA BLA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMLB BLB BLB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1.5 ad=0.348 as=0.348 pd=2.98 ps=2.98

.ends sa_preamp
