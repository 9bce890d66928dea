whole oscillator on transistors at one supply and range, frequency over one settled period
.include setup.spice

vdd vdd 0 {supply}

* en with 2 ns edges
ven en_source 0 pwl(0 0 1u 0 1.002u {supply})

.save v(ck)

.control
if fast_range = 1
  tran $&time_step $&stop_time
else
  tran 100n $&stop_time
end
let half = supply/2

* the fast range's start-up boost spans its first two periods, so its third is measured
if fast_range = 1
  meas tran edge_a when v(ck)=$&half rise=3
  meas tran edge_b when v(ck)=$&half rise=4
else
  meas tran edge_a when v(ck)=$&half rise=2
  meas tran edge_b when v(ck)=$&half rise=3
end
let freq_hz = 1/(edge_b - edge_a)
print freq_hz
.endc
.end
