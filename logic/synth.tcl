# ============================================================================
# synth.tcl   map licwave_tar to sg13g2 standard cells
# ============================================================================
# Run from the project root: yosys -c logic/synth.tcl

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out     build/logic
file mkdir $out

# ----------------------------------------------------------------------------
# Read and elaborate
# ----------------------------------------------------------------------------

yosys read_slang rtl/licwave_tar.sv --top licwave_tar
yosys hierarchy -check -top licwave_tar

# ----------------------------------------------------------------------------
# Generic synthesis and cell mapping
# ----------------------------------------------------------------------------

yosys synth -top licwave_tar -flatten
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys opt_clean -purge

# Constants become tie cells. netlist_to_spice.py refuses two ports on one net.
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys splitnets -ports
yosys opt_clean -purge

# ----------------------------------------------------------------------------
# Reports and netlists
# ----------------------------------------------------------------------------

yosys tee -o $out/licwave_tar.stat stat -liberty $liberty
yosys write_verilog -noattr $out/licwave_tar.v
yosys write_json $out/licwave_tar.json
