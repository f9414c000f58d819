.subckt puf_core GA GB GRA GRB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WLR WLX BLA BLB NBIAS LCLK DOUT VDD VSS
xcol BLA BLB CS GA GB GRA GRB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WLR WLX VSS puf_column
xpre BLA BLB CS NBIAS VDD VSS sa_preamp
xlatch BLA BLB LCLK DOUT VDD VSS sa_latch
.ends puf_core
