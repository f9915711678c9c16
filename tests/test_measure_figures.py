import pytest

from measure import MeasureError, decode_code, parse_figures, print_figure, worst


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
