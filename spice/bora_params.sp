* BORA global parameters. Benches include this file first, then the corner's header
* ($SIGNOFF_HEADER), whose .param lines win, since the last .param of a name wins.
*
* rscale  multiplies every ideal resistor (1.0 at tt, 1.2 at ss, 0.8 at ff: the corner sets it)
* cscale  multiplies every capacitor, wire loads included (1.0, 1.1, 0.9)
* wscale  multiplies the wire load in ring, bias and pump; 2 stands in for a drawn layout
* cwire   the wire load of one local net before scaling (the specification: 0.15 fF)
.param rscale=1 cscale=1 wscale=1
.param cwire=0.15f
