# Hold repair after the clock tree

# Repair hold at both corners
repair_timing_helper -hold

# Legalise the hold buffers
detailed_placement
check_placement -verbose
