* Wire loads as the corners give them (wire = 1.0 at every corner)
