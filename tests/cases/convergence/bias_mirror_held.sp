bias mirror operating point at 85 C, thermal nodes held
* ============================================================================
* bias_mirror_held.sp   the same, thermal nodes held at 0 K rise at first
* ============================================================================
* Run from the project root after make netlist:
*   ngspice -b tests/cases/convergence/bias_mirror_held.sp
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

* every HBT thermal node starts at zero rise; nodesets hold only until the
* first solution with the junctions fixed
.nodeset v(xbias.xqb1.t)=0
.nodeset v(xbias.xqb2.t)=0
.nodeset v(xbias.xqc1[0].t)=0
.nodeset v(xbias.xqc1[1].t)=0
.nodeset v(xbias.xqc2[0].t)=0
.nodeset v(xbias.xqc2[1].t)=0
.nodeset v(xbias.xqc2[2].t)=0
.nodeset v(xbias.xqc2[3].t)=0
.nodeset v(xbias.xqc2[4].t)=0
.nodeset v(xbias.xqc2[5].t)=0
.nodeset v(xbias.xqc2[6].t)=0
.nodeset v(xbias.xqc2[7].t)=0
.nodeset v(xbias.xqc2[8].t)=0
.nodeset v(xbias.xqc2[9].t)=0
.nodeset v(xbias.xqm.t)=0
.nodeset v(xbias.xqs[0].t)=0
.nodeset v(xbias.xqs[1].t)=0
.nodeset v(xbias.xqt1.t)=0
.nodeset v(xbias.xqt2.t)=0

.control
op
rusage totiter
print v(vb1) v(vtail1)
.endc
.end
