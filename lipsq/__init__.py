"""Lipsq quadrature clock PLL: bench scripts and measurements."""
