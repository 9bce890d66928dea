* tc pins through 1 kohm at tc_code, the nominal tc code unless the deck sets it; the level is supply
.param tc_code = {nominal_tc_code}
.param trim_tc3 = {floor(tc_code/8)}
.param trim_tc2 = {floor(tc_code/4) - 2*floor(tc_code/8)}
.param trim_tc1 = {floor(tc_code/2) - 2*floor(tc_code/4)}
.param trim_tc0 = {tc_code - 2*floor(tc_code/2)}
vtc0 tc0_source 0 {trim_tc0*supply}
vtc1 tc1_source 0 {trim_tc1*supply}
vtc2 tc2_source 0 {trim_tc2*supply}
vtc3 tc3_source 0 {trim_tc3*supply}
rtc0 tc0_source tc0 1k
rtc1 tc1_source tc1 1k
rtc2 tc2_source tc2 1k
rtc3 tc3_source tc3 1k

* complements for a bank that stands alone, straight from sources
vtcb0 tcb0 0 {(1 - trim_tc0)*supply}
vtcb1 tcb1 0 {(1 - trim_tc1)*supply}
vtcb2 tcb2 0 {(1 - trim_tc2)*supply}
vtcb3 tcb3 0 {(1 - trim_tc3)*supply}
