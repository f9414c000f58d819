* bakpuf model: gate-referred mismatch of 256 cell pairs and 32 reference pairs at 25 C, 1.8 V
* The glue deck switches mismatch on and fixes the seed before the models are read.

* PROBES
* One cell or reference pair with its drains on the supply through ammeters.
.subckt model_cell_probe GA GB WL VD
xcell da db GA GB WL 0 0 puf_cell
vsa VD da 0
vsb VD db 0
.ends model_cell_probe

.subckt model_cell_row GA GB WL VD
x0 GA GB WL VD model_cell_probe
x1 GA GB WL VD model_cell_probe
x2 GA GB WL VD model_cell_probe
x3 GA GB WL VD model_cell_probe
x4 GA GB WL VD model_cell_probe
x5 GA GB WL VD model_cell_probe
x6 GA GB WL VD model_cell_probe
x7 GA GB WL VD model_cell_probe
x8 GA GB WL VD model_cell_probe
x9 GA GB WL VD model_cell_probe
x10 GA GB WL VD model_cell_probe
x11 GA GB WL VD model_cell_probe
x12 GA GB WL VD model_cell_probe
x13 GA GB WL VD model_cell_probe
x14 GA GB WL VD model_cell_probe
x15 GA GB WL VD model_cell_probe
.ends model_cell_row

.subckt model_ref_probe GA GB WL VD
xref da db GA GB WL 0 0 0 puf_refpair
vsa VD da 0
vsb VD db 0
.ends model_ref_probe

.subckt model_ref_row GA GB WL VD
x0 GA GB WL VD model_ref_probe
x1 GA GB WL VD model_ref_probe
x2 GA GB WL VD model_ref_probe
x3 GA GB WL VD model_ref_probe
x4 GA GB WL VD model_ref_probe
x5 GA GB WL VD model_ref_probe
x6 GA GB WL VD model_ref_probe
x7 GA GB WL VD model_ref_probe
x8 GA GB WL VD model_ref_probe
x9 GA GB WL VD model_ref_probe
x10 GA GB WL VD model_ref_probe
x11 GA GB WL VD model_ref_probe
x12 GA GB WL VD model_ref_probe
x13 GA GB WL VD model_ref_probe
x14 GA GB WL VD model_ref_probe
x15 GA GB WL VD model_ref_probe
.ends model_ref_row

* SUPPLY AND GATE BIAS
* Eight cell-sized replicas at 5 uA each set the cells' gate voltage, one reference unit at
* 2.5 uA the reference pairs'. Averaging over eight keeps the replicas' own mismatch small.
vsupply vdd 0 {vdd}
iref_cell vdd gl 40u
xrep0 gl gl 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep1 gl gl 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep2 gl gl 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep3 gl gl 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep4 gl gl 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep5 gl gl 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep6 gl gl 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrep7 gl gl 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
iref_pair vdd glr 2.5u
xrepr glr glr 0 0 sky130_fd_pr__nfet_01v8 w=6.0 l=8.33 ad=1.74 as=1.74 pd=12.58 ps=12.58

* DIFFERENTIAL GATE INPUT
* The reference pairs see a fortieth of the cells' sweep, so one sweep resolves both.
vdelta delta 0 0
ega ga gl delta 0 0.5
egb gb gl delta 0 -0.5
egra gra glr delta 0 0.0125
egrb grb glr delta 0 -0.0125

* PAIRS
xcells0 ga gb vdd vdd model_cell_row
xcells1 ga gb vdd vdd model_cell_row
xcells2 ga gb vdd vdd model_cell_row
xcells3 ga gb vdd vdd model_cell_row
xcells4 ga gb vdd vdd model_cell_row
xcells5 ga gb vdd vdd model_cell_row
xcells6 ga gb vdd vdd model_cell_row
xcells7 ga gb vdd vdd model_cell_row
xcells8 ga gb vdd vdd model_cell_row
xcells9 ga gb vdd vdd model_cell_row
xcells10 ga gb vdd vdd model_cell_row
xcells11 ga gb vdd vdd model_cell_row
xcells12 ga gb vdd vdd model_cell_row
xcells13 ga gb vdd vdd model_cell_row
xcells14 ga gb vdd vdd model_cell_row
xcells15 ga gb vdd vdd model_cell_row
xrefs0 gra grb vdd vdd model_ref_row
xrefs1 gra grb vdd vdd model_ref_row

.control
set num_threads=1
option temp=25
dc vdelta -0.4 0.4 0.002
set appendwrite
let row = 0
while row < 16
  let cell = 0
  while cell < 16
    set r = "$&row"
    set c = "$&cell"
    let balance = v.xcells{$r}.x{$c}.vsa#branch - v.xcells{$r}.x{$c}.vsb#branch
    wrdata cells.txt balance
    let cell = cell + 1
  end
  let row = row + 1
end
let row = 0
while row < 2
  let cell = 0
  while cell < 16
    set r = "$&row"
    set c = "$&cell"
    let balance = v.xrefs{$r}.x{$c}.vsa#branch - v.xrefs{$r}.x{$c}.vsb#branch
    wrdata references.txt balance
    let cell = cell + 1
  end
  let row = row + 1
end
.endc
