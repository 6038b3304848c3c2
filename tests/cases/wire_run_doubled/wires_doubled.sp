* Wire loads doubled
.param wire=2.0
