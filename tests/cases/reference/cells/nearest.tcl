# Nearest kit cell of the reference run

# The kit's inverter is characterised on the index values of its own tables.
sg13g2_inv_1 {kit sg13g2_inv_1}
