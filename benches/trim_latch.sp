bakpuf trim: the latch alone, evaluating, for its input noise
* benches/trim.sp loads this deck as a second circuit for its read noise. With its clock low and
* equal inputs the latch rests at its balanced point, where .noise gives the input-referred
* density of its front end. Beside the rest of the trim bench the operating point needed gmin
* stepping and landed on a regenerated state. Alone it converges to the balanced point, which
* the nodeset keeps for inputs down to 0.6 V.
.include models.spice
.include blocks.spice

vsupply vdd 0 {vdd}
vlatch_cm latch_cm 0 1
vlatch_in latch_in 0 dc 0 ac 1
elatch_a latch_a latch_cm latch_in 0 0.5
elatch_b latch_b latch_cm latch_in 0 -0.5
xlatch_eval latch_a latch_b 0 dout_eval vdd 0 sa_latch
.nodeset v(xlatch_eval.outa)={vdd/2} v(xlatch_eval.outb)={vdd/2}

* KLU gives wrong .noise results in this ngspice.
.options sparse
.end
