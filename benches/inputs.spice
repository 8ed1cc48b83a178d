* SENSOR AND REFERENCE, 10 KOHM EACH
vsense_src sense_src 0 dc {vsense}
rsense sense_src vsense 10k
vref_src ref_src 0 dc {vref}
rref ref_src vref 10k
