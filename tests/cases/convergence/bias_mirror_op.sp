bias mirror operating point at 85 C
* ============================================================================
* bias_mirror_op.sp   bias mirror alone at slow_hot, Newton iterations
* ============================================================================
* Run from the project root after make netlist:
*   ngspice -b tests/cases/convergence/bias_mirror_op.sp
.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
.endc
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_wcs
.include build/xschem/bias_mirror.spice
.temp 85
.option method=gear

Vdd  vdd  0 2.25
Iref 0 iref 100u
Xbias iref vb1 vcas1 vtail1 vb2 vcas2 vtail2 vdd 0 bias_mirror

.control
op
rusage totiter
print v(vb1) v(vtail1)
.endc
.end
