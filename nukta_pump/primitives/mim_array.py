"""Array of cap_mim_m3_1 units."""

CELLS = {}
