* ---------------------------------------------------------------------------
* mux_leaf_loads.spice    mux leaf load on taps 0 to 31
* ---------------------------------------------------------------------------
* Top-level elements on nodes tap0 to tap31 of the including deck: 2 fF of
* leaf gate diffusion and 3 fF of wire on each tap.

cmux0   tap0   0  5f
cmux1   tap1   0  5f
cmux2   tap2   0  5f
cmux3   tap3   0  5f
cmux4   tap4   0  5f
cmux5   tap5   0  5f
cmux6   tap6   0  5f
cmux7   tap7   0  5f
cmux8   tap8   0  5f
cmux9   tap9   0  5f
cmux10  tap10  0  5f
cmux11  tap11  0  5f
cmux12  tap12  0  5f
cmux13  tap13  0  5f
cmux14  tap14  0  5f
cmux15  tap15  0  5f
cmux16  tap16  0  5f
cmux17  tap17  0  5f
cmux18  tap18  0  5f
cmux19  tap19  0  5f
cmux20  tap20  0  5f
cmux21  tap21  0  5f
cmux22  tap22  0  5f
cmux23  tap23  0  5f
cmux24  tap24  0  5f
cmux25  tap25  0  5f
cmux26  tap26  0  5f
cmux27  tap27  0  5f
cmux28  tap28  0  5f
cmux29  tap29  0  5f
cmux30  tap30  0  5f
cmux31  tap31  0  5f
