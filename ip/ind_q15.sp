* Lumped inductor with Q of 15 at 30 GHz, kept outside the drawn core
.subckt ind_q15 a b l=135p
* The kit has no inductor model, so the loss is a series resistor that gives
* exactly Q = 15 at 30 GHz and less Q below it.
L1 a m {l}
R1 m b {2*3.14159265*30e9*l/15}
.ends ind_q15
