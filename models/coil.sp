* ----------------------------------------------------------------------------
* coil.sp    Lumped on-chip coil models
* ----------------------------------------------------------------------------

* The kit has no inductor model for ngspice, so each coil is an inductance
* with the series loss that gives its quality factor at its own frequency.

.subckt coil24 a b l=1n
L1  a  m  {l}
R1  m  b  {2*3.14159265*24e9*l/15}   $ Q of 15 at 24 GHz
.ends coil24

.subckt coil12 a b l=1n
L1  a  m  {l}
R1  m  b  {2*3.14159265*12e9*l/12}   $ Q of 12 at 12 GHz
.ends coil12
