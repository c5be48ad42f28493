# ------------------------------------------------------------------------------
# route_drc.tcl    detailed-router DRC on the final fc_cancel database
# ------------------------------------------------------------------------------

read_db $::env(FC_ODB)
drt::check_drc -output_file $::env(FC_DRC_REPORT)

set markers 0
foreach category [[ord::get_db_block] getMarkerCategories] {
    incr markers [$category getMarkerCount]
}
puts "drc_markers = $markers"
