top level start-up, two enables and a 2 us disable in the middle of a discharge
.param tdis_len = 2u
.include enable_cycle.spice
.end
