import pytest

from rcosc import logs
from rcosc.logs import LogError

LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
edge_a              =  6.252160e-05
core_gated_na       =  4.651430e+01 at=  3.999000e-05
const.out_op = 7.3371331523e-01
No. of Data Rows : 121704
freq_16 = 32.679
"""


def test_figures_of_a_log():
    assert logs.figures(LOG) == {"edge_a": [6.25216e-05], "core_gated_na": [46.5143], "out_op": [0.73371331523],
                                 "freq_16": [32.679]}


@pytest.mark.parametrize("first, second", [(8.0, 7.0), (7.0, 8.0)])
def test_every_value_is_kept_in_the_order_printed(first, second):
    text = f"ready_edges = {first}\nnoise1.ready_edges = {second}\nidd_ua = 0.5\n"
    assert logs.figures(text) == {"ready_edges": [first, second], "idd_ua": [0.5]}


@pytest.mark.parametrize("value", ["failed", "0.5.2", "3.2e+0x4", ""])
def test_value_that_is_no_number_fails(value):
    with pytest.raises(LogError, match="holds no number") as caught:
        logs.figures(f"idd_ua = 0.52\nsettle_us = {value}\n")
    assert (caught.value.name, caught.value.text) == ("settle_us", value)


def test_text_without_figures_gives_none():
    assert logs.figures("") == {}
    assert logs.figures("No. of Data Rows : 121704\n meas tran edge_a when v(ck)=0.9 rise=2 failed!\n") == {}
