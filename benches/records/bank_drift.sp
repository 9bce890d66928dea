rc bank alone at every tc code, its resistance at 0, 27 and 70 C and the share of its xhigh_po instances at 27 C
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

xbank vc 0 t0 t1 t2 t3 t4 t5 tc0 tc1 tc2 tc3 tcb0 tcb1 tcb2 tcb3 rc_bank

.control
set num_threads=1

* ends of every xhigh_po instance, in the order of the netlist
set upper = ( vc xbank.range_top xbank.bit4_top xbank.bit4_1 xbank.bit4_2 xbank.bit4_3 xbank.step4_top xbank.bit3_top xbank.bit3_1 xbank.step3_top xbank.bit2_top xbank.tc3_top xbank.tc2_top xbank.tc1_top xbank.tc0_top )
set lower = ( xbank.base_x1 xbank.range_x xbank.bit4_1_x xbank.bit4_2_x xbank.bit4_3_x xbank.bit4_4_x xbank.step4_x xbank.bit3_1_x xbank.bit3_2_x xbank.step3_x xbank.bit2_x xbank.tc3_mid xbank.tc2_mid xbank.tc1_mid xbank.tc0_mid )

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
    foreach node base_x1 base_h1 base_h2 base_h3 base_h4 base_h5 base_h6 base_h7 range_top range_x range_h1 bit4_top bit4_1_x bit4_1 bit4_2_x bit4_2 bit4_3_x bit4_3 bit4_4_x step4_top step4_x bit3_top bit3_1_x bit3_1 bit3_2_x step3_top step3_x bit2_top bit2_x step2_top bit1_top step1_top bit0_top step0_top tc3_top tc3_mid tc2_top tc2_mid tc1_top tc1_mid tc0_top tc0_mid
      let level = v(xbank.$node)[last]
      let lowest = min(lowest, level)
      let highest = max(highest, level)
    end

    if $celsius = 27
      let across = 0
      let pair = 1
      while pair <= 15
        set top = $upper[$&pair]
        set bottom = $lower[$&pair]
        let across = across + v($top)[last] - v($bottom)[last]
        let pair = pair + 1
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
