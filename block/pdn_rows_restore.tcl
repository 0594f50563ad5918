set block [ord::get_db_block]
foreach row $::ivmon_dbl_rows {
    lassign $row name site x y orient direction count spacing
    odb::dbRow_create $block $name $site $x $y $orient $direction $count $spacing
}
utl::info FLW 902 "Restored [llength $::ivmon_dbl_rows] ivmon_dbl rows after PDN."
