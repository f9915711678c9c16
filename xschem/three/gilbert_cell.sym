../gilbert_cell.sym