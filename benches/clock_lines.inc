* wire estimates of the clock lines that run across both integrators, for benches that place the
* clock generator without felspar_mod, which carries the whole estimate
cw_p1 p1 vssa 50f
cw_p1b p1b vssa 50f
cw_p2 p2 vssa 50f
cw_p2b p2b vssa 50f
cw_p1d p1d vssa 50f
cw_p1db p1db vssa 50f
cw_p2d p2d vssa 50f
cw_p2db p2db vssa 50f
cw_dp dp vssa 50f
cw_dpb dpb vssa 50f
cw_dn dn vssa 50f
cw_dnb dnb vssa 50f
cw_ck ck vssa 20f
cw_rsi rsi vssa 20f
cw_rsib rsib vssa 20f
