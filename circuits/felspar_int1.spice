.subckt felspar_int1 inp inn vrefp vrefn vcm vcmo ib x1p x1n x2p x2n rsi rsib p1 p1b p2 p2b p1d p1db p2d p2db dp dpb dn dnb vdda vssa

xota sumn sump x1p x1n cmc vcmo ib p1 p1b p2 p2b vdda vssa felspar_ota
xsc inp inn vrefp vrefn vcm sump sumn x1p x1n x2p x2n rsi rsib p1 p1b p2 p2b p1d p1db p2d p2db dp dpb dn dnb vdda vssa felspar_int1_sc

.ends felspar_int1
