rf_line.sym