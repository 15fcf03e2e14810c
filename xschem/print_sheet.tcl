# ============================================================================
# print_sheet.tcl   PNG picture of one sheet for the datasheet
# ============================================================================
# Run by make sheets with sheet_png set to the output file.

# rppd resistance
# The kit's symbol prints its value expression unevaluated, a line long enough
# to run over the neighbouring devices, so the picture shows the number that
# the same expression gives.
for {set i 0} {$i < [xschem get instances]} {incr i} {
  if {![string match *rppd.sym [xschem getprop instance $i cell::name]]} continue
  set w [xschem getprop instance $i w]
  set l [xschem getprop instance $i l]
  set b [xschem getprop instance $i b]
  set m [xschem getprop instance $i m]
  set ohm [expr {(70.0e-6 / $w + 260.0 * (($b + 1) * $l + (1.081 * ($w + 6.0e-9) + 0.18e-6) * $b)
                  / ($w + 6.0e-9)) / $m}]
  xschem setprop -fast instance [xschem getprop instance $i name] value [format %.4g $ohm]
}

# whole sheet
xschem zoom_full
xschem print png $sheet_png 3600 2400
exit 0
