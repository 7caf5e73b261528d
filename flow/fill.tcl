log_cmd filler_placement $::env(FILL_CELLS)
check_placement
