successive approximation of the trim code to 1.024 MHz in the fast range
.include ../spice/rcosc.spice
.param supply = {vdd}
.param trim_code = 32

vdd vdd 0 {vdd}

* en with 2 ns edges
ven en_source 0 pwl(0 0 1u 0 1.002u {vdd})

.include harness.spice
.param fast_range = 1
.save v(vdd) v(ck)
.csparam supply = {vdd}

.control
* each trial sets the trim pins' sources with alter, which spares the deck a reset and a new
* expansion of the netlist
let target = 1024000
let code = 0
let bit = 32
let fast_best_code = 0
let best_freq = 0
let tried = vector(64)*0
let freqs = vector(64)*0
* half, above and candidate live in the constant plot, so the runs after the loop still see them
let half = supply/2
let above = 0
let candidate = 0
let beyond = 0

* frequency rises with the code: keep each bit that leaves f at or below the target
while bit ge 1
  let trial = code + bit
  let rest = trial
  let level = supply*(rest - 2*floor(rest/2))
  alter vt0 dc = $&level
  let rest = floor(rest/2)
  let level = supply*(rest - 2*floor(rest/2))
  alter vt1 dc = $&level
  let rest = floor(rest/2)
  let level = supply*(rest - 2*floor(rest/2))
  alter vt2 dc = $&level
  let rest = floor(rest/2)
  let level = supply*(rest - 2*floor(rest/2))
  alter vt3 dc = $&level
  let rest = floor(rest/2)
  let level = supply*(rest - 2*floor(rest/2))
  alter vt4 dc = $&level
  let rest = floor(rest/2)
  let level = supply*rest
  alter vt5 dc = $&level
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
  let freq = 1/(edge_b - edge_a)
  let tried[trial] = 1
  let freqs[trial] = freq
  if freq le target
    let code = trial
  end
  * a first trial half again off the target lies outside the trim range, so the end code on that side
  * is the result and the search stops
  if bit eq 32
    if freq gt 1.5*target
      let beyond = 1
      let bit = 0
    end
    if freq lt target/1.5
      let beyond = 1
      let code = 63
      let bit = 0
    end
  end
  let bit = bit/2
end

* the result and the code above it, each run unless it was tried already or is past the end
let above = code + 1 - beyond
let candidate = code
while candidate le above
  if candidate le 63
    if tried[candidate] eq 0
      let rest = candidate
      let level = supply*(rest - 2*floor(rest/2))
      alter vt0 dc = $&level
      let rest = floor(rest/2)
      let level = supply*(rest - 2*floor(rest/2))
      alter vt1 dc = $&level
      let rest = floor(rest/2)
      let level = supply*(rest - 2*floor(rest/2))
      alter vt2 dc = $&level
      let rest = floor(rest/2)
      let level = supply*(rest - 2*floor(rest/2))
      alter vt3 dc = $&level
      let rest = floor(rest/2)
      let level = supply*(rest - 2*floor(rest/2))
      alter vt4 dc = $&level
      let rest = floor(rest/2)
      let level = supply*rest
      alter vt5 dc = $&level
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
      meas tran edge_a when v(ck)=$&half rise=4
      meas tran edge_b when v(ck)=$&half rise=5
      let freqs[candidate] = 1/(edge_b - edge_a)
      let tried[candidate] = 1
    end
  end
  let candidate = candidate + 1
end

let fast_best_code = code
if above le 63
  if abs(freqs[above]/target - 1) lt abs(freqs[code]/target - 1)
    let fast_best_code = above
  end
end
let fast_best_khz = freqs[fast_best_code]/1000
let fast_error_pct = 100*(freqs[fast_best_code]/target - 1)
print fast_best_code
print fast_best_khz
print fast_error_pct
.endc
.end
