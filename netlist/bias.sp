.subckt bias IBIAS EN NBIAS PBIAS IL IR VDD VSS

* ENABLE
XMENP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMENN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* INPUT SWITCH AND NBIAS DIODE
* The switch is lvt because its source sits at NBIAS, about 0.72 V at slow_cold, and a
* standard nfet would be near threshold there with VDD = 1.62 V.
XMSW NBIAS EN IBIAS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; about 0.25 V overdrive at slow_cold
XMN0 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; 1 uA unit, ten units carry IBIAS
XMN1 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN3 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN4 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN5 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN6 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN7 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN8 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN9 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS REFERENCE
XMFA PBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; 2.5 uA from two units and a half unit
XMFB PBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFC PBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; half unit by length, because a stacked pair of units loses about 12 % to body effect
XMP0 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58   ; 8 um per uA, sized with the feed

* LADDER FEED
* The string leaves the feed about 0.13 V at slow_cold (VCASC near 1.49 V). Wide units keep
* Vdsat near 0.08 V there. At 5/2 the feed had 0.15 V against a Vdsat of 0.14 V and gave 9.3 uA.
XMP1 IL PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58   ; four copies of the reference, 10 uA
XMP2 IL PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMP3 IL PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMP4 IL PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* REFERENCE-GATE FEED
XMP5 IR PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58   ; one copy of the reference, 2.5 uA

* POWER-DOWN CLAMPS
XMNOFF NBIAS ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPOFF PBIAS EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends bias
