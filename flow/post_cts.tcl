# Output budgets count from the tree's mean arrival, so the SDC is read again once the tree is built.
set ::clock_tree_built 1
read_sdc $::env(SEQ_SDC)
repair_timing_helper
detailed_placement
