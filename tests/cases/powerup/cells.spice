* cells of the three-HBT deck, one HBT inside the detector
.subckt power_detector c n7 vss
XQD c n7 e vss npn13G2 Nx=1
XMS n7 n7 vss vss sg13_hv_nmos w=4e-06 l=5e-07 ng=1 m=1
XM7 e n7 vss vss sg13_hv_nmos w=4e-06 l=5e-07 ng=1 m=4
.ends power_detector
.subckt rf vdd out vss
XQA vdd b ea vss npn13G2 Nx=1
XQB out b vss vss npn13G2 Nx=2
Xdet vdd b vss power_detector
.ends rf
.subckt chip vdd out vss
Xrf vdd out vss rf
.ends chip
