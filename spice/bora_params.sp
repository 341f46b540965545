* bora_params: global parameters

* rscale: every ideal resistor, cscale: every capacitor and wire load (the corner sets both);
* wscale: the wire load in ring, bias and pump
.param rscale=1 cscale=1 wscale=1
* cwire: one local net's wire load before scaling
.param cwire=0.15f
