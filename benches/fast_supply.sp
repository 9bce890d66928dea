fast range frequency at 1.6, 1.8 and 2.0 V at the nominal fast code
.include ../spice/rcosc.spice

.param supply = 1.8
.param trim_code = {nominal_fast_code}

vdd vdd 0 {supply}

* en with 2 ns edges
ven en_source 0 pwl(0 0 1u 0 1.002u {supply})

.include harness.spice
.param fast_range = 1
.save v(ck)

.control
let supplies = vector(3)*0.2 + 1.6
let freq = vector(3)
let index = 0
while index < 3
  let level = supplies[index]
  set level_value = $&level
  alterparam supply = $level_value
  reset
  let half = level/2
  * stop once ck has risen for the last edge that is measured
  stop when v(ck) > $&half
  tran 10n 8u
  let rises = 1
  while rises < 5
    delete all
    stop when v(ck) < $&half
    resume
    delete all
    stop when v(ck) > $&half
    resume
    let rises = rises + 1
  end
  delete all
  * the fourth period, after the boost of the bias branches and the first refresh
  meas tran edge_a when v(ck)=$&half rise=4
  meas tran edge_b when v(ck)=$&half rise=5
  let freq[index] = 1/(edge_b - edge_a)
  let index = index + 1
end
let fast_deviation_pct = 100*vecmax(abs(freq/freq[1] - 1))
let index = 0
while index < 3
  let volts = supplies[index]*10
  let khz = freq[index]/1000
  echo "fast_freq_$&volts = $&khz"
  let index = index + 1
end
print fast_deviation_pct
.endc
.end
