# PDN followpins take the row pitch from the first row, and initialize_floorplan makes the ivmon_dbl rows first. Take them out while the grid is built, so the rails follow the unithd rows only.
set ::ivmon_dbl_rows {}
foreach row [[ord::get_db_block] getRows] {
    if {[[$row getSite] getName] ne "ivmon_dbl"} { continue }
    lappend ::ivmon_dbl_rows [list [$row getName] [$row getSite] {*}[$row getOrigin] \
        [$row getOrient] [$row getDirection] [$row getSiteCount] [$row getSpacing]]
    odb::dbRow_destroy $row
}
utl::info FLW 901 "Removed [llength $::ivmon_dbl_rows] ivmon_dbl rows for PDN."
