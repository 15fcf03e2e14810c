hbt diode operating point at three temperatures
* ============================================================================
* hbt_diode_op.sp   one npn13G2 diode, Newton iterations of its op
* ============================================================================
* Run from the project root:  ngspice -b tests/cases/convergence/hbt_diode_op.sp
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_wcs

I1 0 c 100u
XQ c c 0 0 npn13G2 nx=1

.control
foreach celsius -40 27 85
  reset
  option temp=$celsius
  op
  echo "at $celsius C"
  rusage totiter
end
.endc
.end
