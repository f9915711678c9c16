import pytest

from measure import MeasureError, decode_code, largest_deviation, parse_figures, print_figure, worst


def test_worst_in_both_orders():
    assert worst({"tt": -12.0, "ff": -9.5, "ss": -14.0}) == ("ff", -9.5)
    assert worst({"ff": -9.5, "tt": -12.0, "ss": -14.0}) == ("ff", -9.5)
    assert worst({"ss": -14.0, "tt": -12.0, "ff": -9.5}, largest=False) == ("ss", -14.0)
    assert worst({"ff": -9.5, "tt": -12.0, "ss": -14.0}, largest=False) == ("ss", -14.0)


def test_worst_rejects_empty_and_nan():
    with pytest.raises(MeasureError):
        worst({})
    with pytest.raises(MeasureError, match="not finite"):
        worst({"tt": 1.0, "ff": float("nan")})


def test_largest_deviation_known_answer():
    gains = {3.1e9: 8.25, 6.5e9: 8.0, 8.5e9: 7.5, 10.6e9: 7.875}
    assert largest_deviation(gains, 8.0, 3.1e9, 10.6e9) == pytest.approx(-0.5)


def test_largest_deviation_keeps_its_sign_in_both_orders():
    rising = {3.1e9: 8.75, 6.5e9: 8.0, 10.6e9: 7.5}
    falling = {3.1e9: 7.5, 6.5e9: 8.0, 10.6e9: 8.75}
    assert largest_deviation(rising, 8.0, 3.1e9, 10.6e9) == pytest.approx(0.75)
    assert largest_deviation(falling, 8.0, 3.1e9, 10.6e9) == pytest.approx(0.75)

    rising = {3.1e9: 8.25, 6.5e9: 8.0, 10.6e9: 7.0}
    falling = {3.1e9: 7.0, 6.5e9: 8.0, 10.6e9: 8.25}
    assert largest_deviation(rising, 8.0, 3.1e9, 10.6e9) == pytest.approx(-1.0)
    assert largest_deviation(falling, 8.0, 3.1e9, 10.6e9) == pytest.approx(-1.0)


def test_largest_deviation_ignores_points_outside_the_band():
    gains = {3.0e9: 11.0, 3.1e9: 8.125, 6.5e9: 8.0, 10.6e9: 7.75, 11.0e9: 6.0, 12.0e9: 5.0}
    assert largest_deviation(gains, 8.0, 3.1e9, 10.6e9) == pytest.approx(-0.25)


@pytest.mark.parametrize("gains, reference, match", [
    ({}, 8.0, "non-empty"),
    ([8.0, 7.5], 8.0, "non-empty"),
    ({3.1e9: 8.0, 6.5e9: float("nan")}, 8.0, "not finite"),
    ({3.1e9: 8.0, 12.0e9: float("inf")}, 8.0, "not finite"),
    ({3.1e9: 8.0, 6.5e9: "7.5"}, 8.0, "real number"),
    ({3.1e9: 8.0, 6.5e9: 8.0}, float("nan"), "not finite"),
    ({11.0e9: 8.0, 12.0e9: 7.5}, 8.0, "no value"),
])
def test_largest_deviation_fails_on_bad_input(gains, reference, match):
    with pytest.raises(MeasureError, match=match):
        largest_deviation(gains, reference, 3.1e9, 10.6e9)


def test_decode_code_msb_first():
    assert decode_code([1.2, 0.02, 1.15, 1.19], 1.2) == 0b1011
    assert decode_code([1.19, 1.15, 0.02, 1.2], 1.2) == 0b1101
    assert decode_code([-0.05, 1.3], 1.2) == 1


def test_decode_code_fails_on_undecided_bit():
    with pytest.raises(MeasureError, match="undecided"):
        decode_code([1.2, 0.6, 0.0], 1.2)
    with pytest.raises(MeasureError, match="undecided"):
        decode_code([0.25], 1.2)


def test_print_and_parse_round_trip(capsys):
    print_figure("conversion_gain_db", 12.3456)
    print_figure("nf_db", 7.0, digits=3)
    text = "Note: ngspice banner\n" + capsys.readouterr().out

    assert text.splitlines()[1:] == ["conversion_gain_db = 12.35", "nf_db = 7"]
    assert parse_figures(text, ["nf_db", "conversion_gain_db"]) == {"nf_db": 7.0, "conversion_gain_db": 12.35}


def test_print_figure_refuses_non_finite():
    with pytest.raises(MeasureError):
        print_figure("gain_db", float("inf"))
    with pytest.raises(MeasureError):
        print_figure("gain db", 1.0)


@pytest.mark.parametrize(
    "text, message",
    [
        ("gain_db = 12.3\n", "missing"),
        ("gain_db = 12.3\nnf_db = 7\nnf_db = 7\n", "2 times"),
        ("gain_db = 12.3\nnf_db = 7 dB\n", "garbled"),
        ("gain_db = 12.3\nnf_db = nan\n", "non-finite"),
        ("gain_db = 12.3\nnf_db =\n", "garbled"),
    ],
)
def test_parse_figures_fails_on_bad_text(text, message):
    with pytest.raises(MeasureError, match=message):
        parse_figures(text, ["gain_db", "nf_db"])
