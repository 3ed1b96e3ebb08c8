* Inductance of the routes inside tap_core, from each device terminal to its pin, at
* 0.8 pH per um of wide top-metal strap over its return. Lengths are placeholders of 5 um
* until the layout gives its drawn lengths.
.param route_rf_in=4p route_b1=4p route_e1=4p route_c1=4p route_b3=4p
.param route_c2=4p route_out=4p route_gnd_s2=4p route_vcas1=4p route_vcas2=4p
