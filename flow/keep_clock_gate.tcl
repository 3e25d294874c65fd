# The RTL's own sg13g2_lgcp_1 is neither removed, resized nor replaced (PRE_FLOORPLAN_TCL)
set gates [get_cells -filter "ref_name == sg13g2_lgcp_1" *]
if {[llength $gates] != 1} { error "expected one sg13g2_lgcp_1 in pp_seq, found [llength $gates]" }
set_dont_touch $gates
