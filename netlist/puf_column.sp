.subckt puf_column BLA BLB CS GA GB GRA GRB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WLR WLX VSS

* CELLS
Xcell0 BLA BLB GA GB WL0 CS VSS puf_cell
Xcell1 BLA BLB GA GB WL1 CS VSS puf_cell
Xcell2 BLA BLB GA GB WL2 CS VSS puf_cell
Xcell3 BLA BLB GA GB WL3 CS VSS puf_cell
Xcell4 BLA BLB GA GB WL4 CS VSS puf_cell
Xcell5 BLA BLB GA GB WL5 CS VSS puf_cell
Xcell6 BLA BLB GA GB WL6 CS VSS puf_cell
Xcell7 BLA BLB GA GB WL7 CS VSS puf_cell
Xcell8 BLA BLB GA GB WL8 CS VSS puf_cell
Xcell9 BLA BLB GA GB WL9 CS VSS puf_cell
Xcell10 BLA BLB GA GB WL10 CS VSS puf_cell
Xcell11 BLA BLB GA GB WL11 CS VSS puf_cell
Xcell12 BLA BLB GA GB WL12 CS VSS puf_cell
Xcell13 BLA BLB GA GB WL13 CS VSS puf_cell
Xcell14 BLA BLB GA GB WL14 CS VSS puf_cell
Xcell15 BLA BLB GA GB WL15 CS VSS puf_cell

* REFERENCE PAIR
Xref BLA BLB GRA GRB WLR WLX CS VSS puf_refpair

.ends puf_column
