# global_connect skips a dont_touch instance (ODB-0383), which would leave the clock gate's VDD and VSS
# unconnected: connect it with dont_touch lifted for that moment (POST_PDN_TCL)
set gates [get_cells -filter "ref_name == sg13g2_lgcp_1" *]
unset_dont_touch $gates
global_connect
set_dont_touch $gates
foreach gate $gates {
  foreach iterm [[sta::sta_to_db_inst $gate] getITerms] {
    if {[[$iterm getMTerm] getSigType] in {POWER GROUND} && [$iterm getNet] eq "NULL"} {
      error "[get_full_name $gate]/[[$iterm getMTerm] getName] is not connected"
    }
  }
}
