"""ASCII rawfiles, device noise totals and the IF-referred noise factor."""

import pytest

from measure import MeasureError, device_noise_powers, if_referred_noise_factor, read_ascii_raw

RAW = """Title: test
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\tfrequency\tfrequency
\t1\tonoise_spectrum\tvoltage-density
\t2\tonoise_r1\tvoltage-density
Values:
 0\t1.0e9
\t2.0e-9
\t1.0e-9
 1\t2.0e9
\t3.0e-9
\t1.5e-9
"""


def test_rawfile_of_two_points(tmp_path):
    (tmp_path / "a.raw").write_text(RAW)
    plot, names, table = read_ascii_raw(tmp_path / "a.raw")
    assert plot == "Noise Spectral Density Curves"
    assert names == ["frequency", "onoise_spectrum", "onoise_r1"]
    assert table.shape == (2, 3)
    assert table[1, 0] == 2.0e9 and table[0, 2] == 1.0e-9


@pytest.mark.parametrize("damage", [("No. Points: 2", "No. Points: 3"), ("\t3.0e-9", "\t3.0e-9x"),
                                    ("Flags: real", "Flags: complex"), (" 1\t2.0e9", " 7\t2.0e9"),
                                    ("No. Variables: 3", "No. Variables: 4"), ("Values:", "Data:")])
def test_rawfile_refuses_damage(tmp_path, damage):
    (tmp_path / "a.raw").write_text(RAW.replace(*damage))
    with pytest.raises(MeasureError):
        read_ascii_raw(tmp_path / "a.raw")


def test_rawfile_missing(tmp_path):
    with pytest.raises(MeasureError):
        read_ascii_raw(tmp_path / "none.raw")


def test_device_totals_leave_generators_out():
    names = ["frequency", "onoise_spectrum", "onoise_r1", "onoise_r1_thermal",
             "onoise_q.xdut.xcore.xa_xq3.qnpn13g2", "onoise_q.xdut.xcore.xa_xq3.qnpn13g2_ic",
             "onoise_q.xdut.xcore.xa_xq3.qnpn13g2_ib"]
    densities = [1e9, 5e-9, 3e-9, 3e-9, 4e-9, 3e-9, 1e-9]
    powers, total = device_noise_powers(names, densities)
    assert set(powers) == {"r1", "q.xdut.xcore.xa_xq3.qnpn13g2"}
    assert powers["r1"] == pytest.approx(9e-18)
    assert powers["q.xdut.xcore.xa_xq3.qnpn13g2"] == pytest.approx(16e-18)
    assert total == pytest.approx(25e-18)


def test_device_totals_must_add_up():
    with pytest.raises(MeasureError):
        device_noise_powers(["onoise_spectrum", "onoise_r1", "onoise_r2"], [5e-9, 3e-9, 3e-9])
    with pytest.raises(MeasureError):
        device_noise_powers(["onoise_r1"], [3e-9])


def test_if_referred_factor_has_a_known_answer():
    # 4 * (1 - (0.5 - 2 * 0.01) / 1) = 2.08
    assert if_referred_noise_factor(4.0, 1.0, 0.5, 2.0, 10.0, 100.0) == pytest.approx(2.08)
    # the transimpedance ratio counts squared, not once and not inverted
    assert if_referred_noise_factor(4.0, 1.0, 0.5, 2.0, 10.0, 100.0) != pytest.approx(4.0 * (1 - (0.5 - 0.2)))
    assert if_referred_noise_factor(4.0, 1.0, 0.5, 0.0, 10.0, 100.0) == pytest.approx(2.0)


@pytest.mark.parametrize("arguments", [(4.0, 1.0, 1.5, 0.0, 1.0, 1.0), (4.0, 1.0, -0.1, 0.0, 1.0, 1.0),
                                       (1.0, 1.0, 0.9, 0.0, 1.0, 1.0), (4.0, 1.0, 0.5, 0.1, 0.0, 1.0)])
def test_if_referred_factor_refuses_what_does_not_fit(arguments):
    with pytest.raises(MeasureError):
        if_referred_noise_factor(*arguments)
