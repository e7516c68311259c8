# Parasitics of the trim controller at one corner
foreach name {FINAL_ODB RCX_RULES RC_FACTOR SPEF_FILE} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts stderr "extract_corner: $name is not set"
    exit 1
  }
}

# Extract and scale R and C
# Each corner is extracted in a session of its own, because a second adjust_rc or a second
# extraction in one session does not start again from the nominal values.
read_db $::env(FINAL_ODB)
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
set factor $::env(RC_FACTOR)
adjust_rc -res_factor $factor -cc_factor $factor -gndc_factor $factor
write_spef $::env(SPEF_FILE)
exit 0
