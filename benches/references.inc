* parents of the modulator, and its references, each behind its bench impedance
.include circuits/felspar_int1.spice
.include circuits/felspar_int2.spice
.include circuits/felspar_mod.spice

vrefp_src vrefp_s 0 1.0
rrefp vrefp_s vrefp 10
crefp vrefp 0 100n
vrefn_src vrefn_s 0 0
rrefn vrefn_s vrefn 10
crefn vrefn 0 100n
vcm_src vcm_s 0 0.5
rcm vcm_s vcm 10
ccm vcm 0 100n
iiref vdda iref 5u
