* cells of the two-HBT deck
.subckt pair vdd out vss
XQA vdd b ea vss npn13G2 Nx=1
XQB out b vss vss npn13G2 Nx=2
.ends pair
