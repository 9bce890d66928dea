whole oscillator at one temperature and tc code, ck written out for its periods after start-up
* setup.spice holds the models, the top level, the kit cells, the harness and the codes
.include setup.spice

vdd vdd 0 {supply}

* en with 2 ns edges
ven en_source 0 pwl(0 0 1u 0 1.002u {supply})

.save v(ck)

.control
tran 100n $&stop_time
wrdata oscillator.dat v(ck)
.endc
.end
