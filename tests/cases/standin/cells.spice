* the stand-in carries no cells of its own
