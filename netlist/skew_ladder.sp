.subckt skew_ladder IL VR VCASC TP VC TN VSS

* STEP
* The skew s = 2 vstep = 30 mV keeps 72 % of 256 cells at tt (make sigma, sigma X 87.8 mV with
* the lvt cascodes), above the 65 % that the selection needs. Rs = vstep / 10 uA. The 1p41
* resistor measures 277 Ohm plus 230.2 Ohm per um of length at tt, so lstep gives Rs = 1.5 kOhm
* exactly for vstep = 15 mV.
.param vstep = 15m
.param lstep = {(vstep/10u - 277)/230.2}

* STRING
* VCASC is set 0.19 V above VC. At slow_cold it reaches 1.49 V, which leaves the 10 uA feed
* about 0.13 V from VDD = 1.62 V. Rb sets CS about 0.27 V above ground there, so the tail stays
* saturated for a cell whose pair-average threshold is 120 mV high, and the lvt cascodes still
* leave the pair 0.17 V or more for one whose threshold is 120 mV low.
XRT IL VCASC VSS sky130_fd_pr__res_high_po_1p41 l=1      ; joins the feed to the decoupled tap
XRC VCASC TP VSS sky130_fd_pr__res_high_po_0p35 l=16.7   ; Rc = 17.5 kOhm, VCASC - VC = 0.19 V
XRSP TP VC VSS sky130_fd_pr__res_high_po_1p41 l={lstep}
XRSN VC TN VSS sky130_fd_pr__res_high_po_1p41 l={lstep}
XRB TN FOOT VSS sky130_fd_pr__res_high_po_0p35 l=33.7    ; Rb = 34.5 kOhm, Rs + Rb = 36 kOhm

* REPLICA FOOT
* Two cell-sized devices at 5 uA each, the current of one side of a balanced cell.
XMR0 FOOT FOOT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR1 FOOT FOOT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* REFERENCE-GATE STRING
* The calibration searches buffer VR onto the gate line instead of VC. The reference pair's
* long units take their current at a lower Vgs than a cell, 0.06 V lower at fast_hot and
* 0.18 V at slow_cold, and on VC the search ran at that much higher a CS than a read. Over a
* replica of one unit at a side's current density, VR keeps CS within 15 mV of a read at tt,
* slow_cold and fast_hot, and the rest is the short cell's larger body effect.
XRR0 VR R1 VSS sky130_fd_pr__res_high_po_0p35 l=32   ; four of 33 kOhm carry 2.5 uA
XRR1 R1 R2 VSS sky130_fd_pr__res_high_po_0p35 l=32
XRR2 R2 R3 VSS sky130_fd_pr__res_high_po_0p35 l=32
XRR3 R3 FOOTR VSS sky130_fd_pr__res_high_po_0p35 l=32
XMFR FOOTR FOOTR VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=8.33 ad=1.74 as=1.74 pd=12.58 ps=12.58   ; one reference unit at 2.5 uA

* DECOUPLING
XCD VCASC VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30        ; about 1.8 pF against word-line kicks

.ends skew_ladder
