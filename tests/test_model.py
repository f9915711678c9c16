from pathlib import Path

import pytest

from benches.icarus import run_icarus
from measure import MeasureError
from measure.linearity import two_tone_iip3_dbm

CASES = Path(__file__).parent / "cases" / "model"
MODEL = "model/downmixer_model.sv"
TWO_TONE = [MODEL, "benches/model/two_tone.sv"]
TRIM = [MODEL, "benches/model/production_tester.sv", "benches/model/model_trim.sv", "rtl/trim_sar.sv"]
TONES = ["low_product_dbm", "low_fundamental_dbm", "high_fundamental_dbm", "high_product_dbm"]


def two_tone(folder, parameters, code=16, tone_dbm=-50.0):
    return run_icarus(folder, "two_tone", TWO_TONE,
                      [f"+parameters={CASES / parameters}", f"+code={code}", f"+tone_dbm={tone_dbm:g}"], TONES)


def intercept(tones, tone_dbm=-50.0):
    return two_tone_iip3_dbm(tone_dbm, [tones["low_fundamental_dbm"], tones["high_fundamental_dbm"]],
                             [tones["low_product_dbm"], tones["high_product_dbm"]])


def test_two_tone_gives_the_cubic_intercept(tmp_path):
    assert intercept(two_tone(tmp_path / "a", "intercept_m10.txt")) == pytest.approx(-10.0, abs=0.05)
    assert intercept(two_tone(tmp_path / "b", "intercept_m13.txt")) == pytest.approx(-13.01, abs=0.05)


def test_model_gain_follows_the_table(tmp_path):
    # 8.5 dB at 10.6 GHz and code 16, and 0.1 dB more for each code below, between table codes too
    assert two_tone(tmp_path / "a", "intercept_m10.txt")["high_fundamental_dbm"] == pytest.approx(-41.5, abs=0.02)
    assert two_tone(tmp_path / "b", "intercept_m10.txt", code=12)["high_fundamental_dbm"] == pytest.approx(-41.1,
                                                                                                          abs=0.02)


def test_trim_on_the_model_lands_and_reads_at_the_corner(tmp_path):
    figures = run_icarus(tmp_path, "model_trim", TRIM,
                         [f"+trim_parameters={CASES / 'trim_code12.txt'}", f"+parameters={CASES / 'intercept_m10.txt'}"],
                         ["model_code", "model_gain_db"])
    assert figures["model_code"] == 12
    # 8.4 dB from the corner's table at code 12, less the cubic's 0.009 dB at -40 dBm
    assert figures["model_gain_db"] == pytest.approx(8.391, abs=0.005)


@pytest.mark.parametrize("parameters", ["no_cubic.txt", "missing_point.txt", "unknown_line.txt", "absent.txt"])
def test_bad_parameters_fail(tmp_path, parameters):
    with pytest.raises(MeasureError, match="two_tone failed"):
        two_tone(tmp_path, parameters)


def test_a_code_outside_the_trim_range_fails(tmp_path):
    with pytest.raises(MeasureError, match="two_tone failed"):
        two_tone(tmp_path, "intercept_m10.txt", code=40)
