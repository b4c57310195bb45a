* ----------------------------------------------------------------------------
* if_bias.sp    IIF from a copy of the bias block, for the model
* ----------------------------------------------------------------------------

* The copy runs on a supply of its own, so the IF buffer run's supply
* current is the buffer's alone, and its other outputs run into resistors.
XBIA  bpre  bloi  bloq  iifs  bdac  vdb  0    bias
Vdb   vdb   0     {vdd}
Rpre  bpre  0     1k
Rloi  bloi  0     1k
Rloq  bloq  0     1k
Rdac  bdac  0     1k

* route from the buffer to the pads, as in the top level
XWOP  ifp   0     cparasitic  c=20f
XWON  ifn   0     cparasitic  c=20f
