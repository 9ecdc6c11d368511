.subckt felspar_int2 x1p x1n vrefp vrefn vcm vcmo ib x2p x2n rsi rsib p1 p1b p2 p2b p1d p1db p2d p2db dp dpb dn dnb vdda vssa

xota sumn sump x2p x2n cmc vcmo ib p1 p1b p2 p2b vdda vssa felspar_ota2
xsc x1p x1n vrefp vrefn vcm sump sumn x2p x2n rsi rsib p1 p1b p2 p2b p1d p1db p2d p2db dp dpb dn dnb vdda vssa felspar_int2_sc

.ends felspar_int2
