# Final design area

report_design_area
