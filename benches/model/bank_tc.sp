rc bank alone, resistance at 0, 27 and 70 C at every tc code, and its xhigh_po share at 27 C
.include setup.spice

* a 1 us ramp on vc settles the string from zero, because an operating point with vc at the supply can
* land on a false solution of the xhigh_po bodies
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
foreach celsius 0 27 70
  option temp = $celsius
  let tc = 0
  while tc < 16

    let rest = tc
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
    let current = abs(i(vvc)[last])
    let ohm = supply/current
    echo "bank_ohm $celsius $&tc = $&ohm"

    * voltage across every xhigh_po instance of the bank, so the share of its bodies at this code
    if $celsius = 27
      let across = v(vc)[last] - v(xbank.base_x1)[last]
      let across = across + v(xbank.range_top)[last] - v(xbank.range_x)[last]
      let across = across + v(xbank.bit4_top)[last] - v(xbank.bit4_1_x)[last]
      let across = across + v(xbank.bit4_1)[last] - v(xbank.bit4_2_x)[last]
      let across = across + v(xbank.bit4_2)[last] - v(xbank.bit4_3_x)[last]
      let across = across + v(xbank.bit4_3)[last] - v(xbank.bit4_4_x)[last]
      let across = across + v(xbank.step4_top)[last] - v(xbank.step4_x)[last]
      let across = across + v(xbank.bit3_top)[last] - v(xbank.bit3_1_x)[last]
      let across = across + v(xbank.bit3_1)[last] - v(xbank.bit3_2_x)[last]
      let across = across + v(xbank.step3_top)[last] - v(xbank.step3_x)[last]
      let across = across + v(xbank.bit2_top)[last] - v(xbank.bit2_x)[last]
      let across = across + v(xbank.tc3_top)[last] - v(xbank.tc3_mid)[last]
      let across = across + v(xbank.tc2_top)[last] - v(xbank.tc2_mid)[last]
      let across = across + v(xbank.tc1_top)[last] - v(xbank.tc1_mid)[last]
      let across = across + v(xbank.tc0_top)[last] - v(xbank.tc0_mid)[last]
      let xhigh_ohm = across/current
      echo "bank_xhigh_ohm $&tc = $&xhigh_ohm"
    end

    destroy
    let tc = tc + 1
  end
end
.endc
.end
