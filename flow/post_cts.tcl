set ::clock_tree_built 1
read_sdc $::env(SINC3_SDC)

# The SDC sets its loads again, and a later load is timed wrongly until the
# parasitics are estimated once more.
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
