rc bank alone at every tc code, its resistance at 0, 27 and 70 C and the share of its xhigh_po instances at 27 C
* setup.spice holds the models, the parameters, the bank's instance and the lists of its nets
.include setup.spice

* vc follows a 1 us ramp from zero with uic, because an operating point with vc at the supply can
* settle the xhigh_po bodies at kilovolts
vvc vc 0 pwl(0 0 1u {supply})

vt0 t0 0 {supply*trim_t0}
vt1 t1 0 {supply*trim_t1}
vt2 t2 0 {supply*trim_t2}
vt3 t3 0 {supply*trim_t3}
vt4 t4 0 {supply*trim_t4}
vt5 t5 0 {supply*trim_t5}
vtc0 tc0 0 0
vtc1 tc1 0 0
vtc2 tc2 0 0
vtc3 tc3 0 0
vtcb0 tcb0 0 0
vtcb1 tcb1 0 0
vtcb2 tcb2 0 0
vtcb3 tcb3 0 0

.control
let lowest = 0
let highest = 0
foreach celsius 0 27 70
  option temp = $celsius
  let code = 0
  while code < 16

    * tc pins from the code
    let rest = code
    let level = supply*(rest - 2*floor(rest/2))
    alter vtc0 dc = $&level
    let level = supply - level
    alter vtcb0 dc = $&level
    let rest = floor(rest/2)
    let level = supply*(rest - 2*floor(rest/2))
    alter vtc1 dc = $&level
    let level = supply - level
    alter vtcb1 dc = $&level
    let rest = floor(rest/2)
    let level = supply*(rest - 2*floor(rest/2))
    alter vtc2 dc = $&level
    let level = supply - level
    alter vtcb2 dc = $&level
    let rest = floor(rest/2)
    let level = supply*rest
    alter vtc3 dc = $&level
    let level = supply - level
    alter vtcb3 dc = $&level

    tran 20n 8u uic
    let last = length(time) - 1
    let ohm = supply/abs(i(vvc)[last])
    echo "bank_ohm_{$celsius}c_tc{$&code} = $&ohm"

    * every named net of the bank, for the false solutions above the rails
    foreach net $bank_nets
      let level = v(xbank.$net)[last]
      let lowest = min(lowest, level)
      let highest = max(highest, level)
    end

    * drop across every xhigh_po instance that carries current, so the share of their bodies
    if $celsius = 27
      let across = 0
      let span = 1
      while span <= $#xhigh_upper
        set upper = $xhigh_upper[$&span]
        set lower = $xhigh_lower[$&span]
        let across = across + v($upper)[last] - v($lower)[last]
        let span = span + 1
      end
      let xhigh_ohm = across*ohm/supply
      echo "bank_xhigh_ohm_tc{$&code} = $&xhigh_ohm"
    end

    destroy
    let code = code + 1
  end
end
echo "bank_node_lowest = $&lowest"
echo "bank_node_highest = $&highest"
.endc
.end
