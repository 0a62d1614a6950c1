* ==========================================================================
* coils.spice   Lumped coil with Q of 10 at 2.44 GHz
* ==========================================================================

* The coils and the bond wire sit outside the drawn core, so this lumped
* model is ideal on purpose. The series loss is fixed at its 2.44 GHz value.
.subckt coil A B l=1n
L1    A   MID   {l}
R1    MID B     {2*3.14159265*2.44e9*l/10}
.ends coil
