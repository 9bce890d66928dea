restart after a 50 ns disable in the middle of a discharge, shorter than the reset delay
.param tdis_len = 50n
.include enable_cycle.spice
.end
