.subckt sa_latch INA INB LCLK DOUT VDD VSS

* CLOCK INVERTER
XMCKP CLKB LCLK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCKN CLKB LCLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* STRONGARM CORE
XMTAIL TAIL CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Every pair is written as its drawn fingers (a cross-quad for the inputs, two units a side
* for the cross-coupled devices), because the kit bins its models by width: two 2/0.5 lvt
* fingers do not carry the current of one 4/0.5.
XMIA1 PA INA TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; lvt keeps drive with the bit lines at 0.8 V, area for 10 mV offset
XMIA2 PA INA TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIB1 PB INB TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIB2 PB INB TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNA1 OUTA OUTB PA VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08   ; longer than minimum for matching
XMNA2 OUTA OUTB PA VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMNB1 OUTB OUTA PB VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMNB2 OUTB OUTA PB VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.3 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMPA1 OUTA OUTB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=0.5 ad=0.2175 as=0.2175 pd=2.08 ps=2.08   ; lvt regenerates with the supply at 1.62 V
XMPA2 OUTA OUTB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=0.5 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMPB1 OUTB OUTA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=0.5 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMPB2 OUTB OUTA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=0.5 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

* RESET
XMRA OUTA CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMRB OUTB CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMRPA PA CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMRPB PB CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* OUTPUT BUFFERS
* Two small inverters isolate OUTA and OUTB from the SR latch. Driven directly, the NAND inputs
* load the two outputs unequally depending on the stored state, which gave a memory offset of more than 15 mV.
XMBA1P OA1 OUTA VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBA1N OA1 OUTA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBA2P RN OA1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMBA2N RN OA1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBB1P OB1 OUTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBB1N OB1 OUTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBB2P SN OB1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMBB2N SN OB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* NAND SR LATCH
* SN falls when INA is below INB, which sets Q.
XMS1P Q SN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMS2P Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMS1N Q SN S1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMS2N S1 QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMR1P QB RN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMR2P QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMR1N QB RN R1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMR2N R1 Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* BIT-LINE EQUALIZER
* Once either side has regenerated (RN or SN low) the bit lines are shorted until LCLK resets
* the latch with the next cell selected. After a read that steered the whole tail, the starved
* line is otherwise pulled back only by its diode's share and was still 145 mV off at the next
* decision at slow_cold.
XMEQ1P EQ RN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEQ2P EQ SN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEQ1N EQ RN E1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEQ2N E1 SN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEQBP EQB EQ VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMEQBN EQB EQ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSWN INA EQ INB VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; lvt conducts with the bit lines near 1.2 V at 1.62 V
XMSWP INA EQB INB VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; lvt for the same reason, and L at its minimum

* OUTPUT INVERTER
XMOP DOUT QB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMON DOUT QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends sa_latch
