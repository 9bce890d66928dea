import numpy as np
import pytest

from rcosc import periods, typical_figures

VDD = 1.8


def square(time, rises, falls, start_high=False):
    level = np.full_like(time, VDD if start_high else 0.0)
    for rise in rises:
        level = np.where(time >= rise, VDD, level)
        after = [fall for fall in falls if fall > rise]
        if after:
            level = np.where(time >= after[0], 0.0, level)
    return level


def typical_run(spans, en_rise=2e-6, first_high=0.5e-6, low=300e-9):
    """ck after one enable: the first rise first_high after en, then the given periods."""
    rises = list(np.cumsum([en_rise + first_high] + list(spans)))
    falls = [rise - low for rise in rises[1:]]
    stop = rises[-1] + 5e-6
    time = np.unique(np.concatenate([np.arange(0, stop, 20e-9), rises, falls, [en_rise]]))
    ck = square(time, rises, falls)
    en = square(time, [en_rise], [])
    # 0.4 uA with 1 uA more during every ck low pulse
    current = -0.4e-6 - 1e-6 * (ck < VDD / 2) * (time > en_rise + first_high)
    return periods.Waveforms(time, {"en": en, "ck": ck, "ivdd": current}), rises


def test_figures_of_a_known_run():
    waves, rises = typical_run([40e-6, 30e-6, 30e-6, 30e-6, 30e-6])
    found = typical_figures.figures(waves, VDD)
    assert found["freq_khz"] == pytest.approx(1e-3 / 30e-6, rel=1e-4)
    assert found["idd_ua"] == pytest.approx(0.4 + 0.3 / 30, rel=2e-3)
    # the 40 us first period is out, so start-up runs to the second rise
    assert found["settle_us"] == pytest.approx((rises[1] - 2e-6) * 1e6, rel=1e-3)


def test_current_is_taken_over_the_last_periods_only():
    waves, _ = typical_run([30e-6, 30e-6, 30e-6, 30e-6])
    # the averaged periods start at the second rise, 32.5 us
    early = waves.time < 30e-6
    waves.signals["ivdd"] = np.where(early, -5e-6, waves["ivdd"])
    assert typical_figures.figures(waves, VDD)["idd_ua"] == pytest.approx(0.41, rel=2e-3)


def test_figures_need_one_enable():
    waves, _ = typical_run([30e-6] * 4)
    waves.signals["en"] = np.zeros_like(waves.time)
    with pytest.raises(periods.WaveformError):
        typical_figures.figures(waves, VDD)


def test_figures_need_enough_periods():
    waves, _ = typical_run([30e-6, 30e-6])
    with pytest.raises(periods.WaveformError):
        typical_figures.figures(waves, VDD)


def test_post_fails_on_a_missing_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(SystemExit) as exit_info:
        periods.post("typical.dat", typical_figures.NAMES, typical_figures.figures)
    assert exit_info.value.code == 1
