whole oscillator on transistors at one supply, frequency over its second period
.include setup.spice

vdd vdd 0 {supply}

* en with 2 ns edges
ven en_source 0 pwl(0 0 1u 0 1.002u {supply})

.save v(ck)

.control
tran 100n $&stop_time
let half = supply/2
meas tran edge_a when v(ck)=$&half rise=2
meas tran edge_b when v(ck)=$&half rise=3
let freq_hz = 1/(edge_b - edge_a)
print freq_hz
.endc
.end
