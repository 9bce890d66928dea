frequency against supply at the nominal trim code
.include ../spice/rcosc.spice

.param supply = 1.8
.param trim_code = {nominal_code}

vdd vdd 0 {supply}

* en with 2 ns edges
ven en_source 0 pwl(0 0 1u 0 1.002u {supply})

.include harness.spice
.save v(ck)

.control
let supplies = vector(5)*0.1 + 1.6
let freq = vector(5)
let index = 0
while index < 5
  let level = supplies[index]
  set level_value = $&level
  alterparam supply = $level_value
  reset
  let half = level/2
  * stop once ck has risen for the last edge that is measured
  stop when v(ck) > $&half
  tran 100n 90u
  let rises = 1
  while rises < 3
    delete all
    stop when v(ck) < $&half
    resume
    delete all
    stop when v(ck) > $&half
    resume
    let rises = rises + 1
  end
  delete all
  * the second period, from the second ck rise to the third: the first is shortened by the start-up,
  * and the second and third agree to 2e-6 of a period at tt
  meas tran edge_a when v(ck)=$&half rise=2
  meas tran edge_b when v(ck)=$&half rise=3
  let freq[index] = 1/(edge_b - edge_a)
  let index = index + 1
end
let deviation_pct = 100*vecmax(abs(freq/freq[2] - 1))
let index = 0
while index < 5
  let volts = supplies[index]*10
  let khz = freq[index]/1000
  echo "freq_$&volts = $&khz"
  let index = index + 1
end
print deviation_pct
.endc
.end
