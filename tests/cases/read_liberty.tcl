# ----------------------------------------------------------------------------
# read_liberty.tcl  OpenSTA reads one Liberty and lists its cells
# ----------------------------------------------------------------------------
# The Liberty path comes from TAUCOMPARE_LIBERTY in the environment.

read_liberty $::env(TAUCOMPARE_LIBERTY)
foreach cell [get_lib_cells */*] {
  puts "cell [get_full_name $cell]"
}
exit
