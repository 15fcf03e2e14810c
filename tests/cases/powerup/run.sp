* three-HBT deck for the power-up and loop measurement tests
.include cells.spice
Vdd vdd 0 2.5
Xdut vdd out 0 chip
.control
shell PYTHONPATH=$ROOT python3 -m licwave.post hbt_scripts .
source pass.sp
quit

save v(out)
op
tran 1n 10n
.endc
.end
