# Parasitics of the routed sequencer

read_db $::env(KNIT_ODB)

# Extract with the platform's one set of rules, which serves both Liberty corners
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(KNIT_SPEF)
