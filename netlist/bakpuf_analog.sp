.subckt bakpuf_analog VDD VSS IBIAS EN NORM SKP SKN WLIN0 WLIN1 WLIN2 WLIN3 WLIN4 WLIN5 WLIN6 WLIN7 WLIN8 WLIN9 WLIN10 WLIN11 WLIN12 WLIN13 WLIN14 WLIN15 WLIN16 WLIN17 CODE0 CODE1 CODE2 CODE3 CODE4 CAL END LCLK DOUT

* BIAS AND GATE LINE
xbias IBIAS EN NBIAS PBIAS IL VR VDD VSS bias
xladder IL VR VCASC TP VC TN VSS skew_ladder
xota GLSET GL GL NBIAS VDD VSS gate_ota
xmux GL TP TN VC VR NORM SKP SKN WLIN16 WLIN17 GA GB GR GLSET VDD VSS skew_mux
CwGL GL VSS 40f                        $ wire estimate, OTA to mux and reference gates

* WORD LINES
xwl WLIN0 WLIN1 WLIN2 WLIN3 WLIN4 WLIN5 WLIN6 WLIN7 WLIN8 WLIN9 WLIN10 WLIN11 WLIN12 WLIN13 WLIN14 WLIN15 WLIN16 WLIN17 VCASC WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WLR WLX VDD VSS wl_drv

* COLUMN AND SENSE AMPLIFIER
xcore GA GB GR GR WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WLR WLX BLA BLB NBIAS LCLK DOUT VDD VSS puf_core
xdac BLA BLB CODE0 CODE1 CODE2 CODE3 CODE4 CAL END NBIAS VDD VSS trim_dac
.ends bakpuf_analog
