"""Post scripts of the plain decks on records with known answers."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, dsb_noise_figure_db, parse_figures

ROOT = Path(__file__).resolve().parents[1]
BOLTZMANN = 1.380649e-23


def write_record(path, scale, columns):
    """A wrdata-style file: one header line, then rows of numbers."""
    names = [scale[0]] + [name for name, _ in columns]
    rows = np.column_stack([scale[1]] + [values for _, values in columns])
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<15s}" for name in names) + "\n")
        for row in rows:
            handle.write(" " + " ".join(f"{value: .8e}" for value in row) + "\n")


def run_post(module, folder, temperature="27"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_TEMP=temperature)
    return subprocess.run([sys.executable, "-m", module], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_dsb_is_0p91_db_above_frozen():
    assert dsb_noise_figure_db(6.0) == pytest.approx(6.0 + 10 * math.log10(math.pi**2 / 8), abs=1e-9)
    assert dsb_noise_figure_db(6.0) == pytest.approx(6.912, abs=0.001)
    with pytest.raises(MeasureError):
        dsb_noise_figure_db(-1.0)


def test_isolation_of_a_1_mv_leak(tmp_path):
    time = np.linspace(0, 12e-9, 6001)
    write_record(tmp_path / "isolation.txt", ("time", time), [("v(rf)", 1e-3 * np.cos(2 * np.pi * 6e9 * time + 0.3))])
    result = run_post("benches.isolation_post", tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert parse_figures(result.stdout, ["lo_rf_db"])["lo_rf_db"] == pytest.approx(50.0, abs=0.01)


@pytest.mark.parametrize("amplitude, dbm", [(10e-3, -30.0), (20e-3, -23.979)])
def test_second_lo_harmonic_of_a_known_tone(tmp_path, amplitude, dbm):
    time = np.linspace(0, 12e-9, 12001)
    rf = (1e-3 * np.cos(2 * np.pi * 6e9 * time + 0.3) + amplitude * np.cos(2 * np.pi * 12e9 * time - 1.1)
          + 30e-3 * np.cos(2 * np.pi * 18e9 * time))
    write_record(tmp_path / "isolation.txt", ("time", time), [("v(rf)", rf)])
    result = run_post("benches.isolation_post", tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = parse_figures(result.stdout, ["lo_rf_db", "lo2_rf_dbm"])
    assert figures["lo2_rf_dbm"] == pytest.approx(dbm, abs=0.01)
    assert figures["lo_rf_db"] == pytest.approx(50.0, abs=0.01)


def test_isolation_fails_without_its_record(tmp_path):
    result = run_post("benches.isolation_post", tmp_path)
    assert result.returncode != 0
    assert "lo_rf_db" not in result.stdout
    assert "lo2_rf_dbm" not in result.stdout


@pytest.mark.parametrize("fault", ["garbled value", "no v(rf)", "ends at 10 ns"])
def test_isolation_fails_on_a_bad_record(tmp_path, fault):
    stop = 10e-9 if fault == "ends at 10 ns" else 12e-9
    time = np.linspace(0, stop, 6001)
    name = "v(lo)" if fault == "no v(rf)" else "v(rf)"
    write_record(tmp_path / "isolation.txt", ("time", time), [(name, 1e-3 * np.cos(2 * np.pi * 12e9 * time))])
    if fault == "garbled value":
        lines = (tmp_path / "isolation.txt").read_text().splitlines()
        lines[3000] = lines[3000].replace("e", "x", 1)
        (tmp_path / "isolation.txt").write_text("\n".join(lines) + "\n")
    result = run_post("benches.isolation_post", tmp_path)
    assert result.returncode != 0
    assert "bench failed" in result.stdout
    assert "lo_rf_db" not in result.stdout
    assert "lo2_rf_dbm" not in result.stdout


@pytest.mark.parametrize("peak_at", [0, -1])
def test_s11_worst_point_at_either_end(tmp_path, peak_at):
    frequency = np.linspace(3.1e9, 10.6e9, 151)
    s11 = np.full(frequency.size, 0.1 + 0.05j)
    s11[peak_at] = 10 ** (-8.0 / 20) * np.exp(1j * 2.0)
    write_record(tmp_path / "s11.txt", ("frequency", frequency), [("s_1_1", s11.real), ("s_1_1", s11.imag)])
    result = run_post("benches.s11_post", tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert parse_figures(result.stdout, ["s11_max_db"])["s11_max_db"] == pytest.approx(-8.0, abs=1e-4)


def write_raw(path, frequency, columns, plot="Noise Spectral Density Curves"):
    """An ngspice ASCII rawfile of one point."""
    lines = ["Title: test record", f"Plotname: {plot}", "Flags: real", f"No. Variables: {len(columns) + 1}",
             "No. Points: 1", "Variables:", "\t0\tfrequency\tfrequency"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, (name, _) in enumerate(columns, start=1)]
    lines += ["Values:", f" 0\t{frequency:.15e}"] + [f"\t{value:.15e}" for _, value in columns]
    path.write_text("\n".join(lines) + "\n")


def noise_columns(frozen_db, total, chain):
    """Contributions of a source, one RF-side resistor and one IF-chain follower, with generators."""
    density = math.sqrt(4 * BOLTZMANN * 300.15 * 50 * 10 ** (frozen_db / 10))
    source = total / 10 ** (frozen_db / 10)
    line = total - chain - source
    return [("inoise_spectrum", density), ("onoise_spectrum", math.sqrt(total)),
            ("onoise_rrf", math.sqrt(source)), ("onoise_rrf_thermal", math.sqrt(source)),
            ("onoise_n.xdut.xrf.xr1.nr1", math.sqrt(line)), ("onoise_n.xdut.xrf.xr1.nr1_body", math.sqrt(line / 2)),
            ("onoise_n.xdut.xrf.xr1.nr1_body", math.sqrt(line / 2)),
            ("onoise_q.xdut.xbuf.xqp.qnpn13g2", math.sqrt(chain)),
            ("onoise_q.xdut.xbuf.xqp.qnpn13g2_ic", math.sqrt(chain))]


def write_noise_records(folder, rf_chain=2e-18, if_chain=1e-17, transimpedance=(100.0, 10.0)):
    write_raw(folder / "noise_rf.raw", 6.5e9, noise_columns(6.0, 4e-18, rf_chain))
    write_raw(folder / "noise_if.raw", 0.5e9, noise_columns(6.0, 4e-17, if_chain))
    frequency = np.linspace(0.5e9, 6.5e9, 13)
    values = np.interp(frequency, [0.5e9, 6.5e9], transimpedance)
    write_record(folder / "transimpedance.txt", ("frequency", frequency), [("transimpedance", values)])


def test_noise_takes_the_if_chain_at_the_if(tmp_path):
    # Frozen factor 10^0.6, half of the 6.5 GHz output noise from the follower, whose noise at the IF
    # counts with (10/100)^2: 3.981 * (1 - (2e-18 - 1e-17 * 0.01) / 4e-18) = 2.090, or 3.201 dB.
    write_noise_records(tmp_path)
    result = run_post("benches.noise_post", tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = parse_figures(result.stdout, ["nf_frozen_6p5_db", "nf_dsb_6p5_db", "nf_frozen_uncorrected_6p5_db",
                                            "if_chain_share_6p5"])
    assert figures["nf_frozen_uncorrected_6p5_db"] == pytest.approx(6.0, abs=0.001)
    assert figures["nf_frozen_6p5_db"] == pytest.approx(3.201, abs=0.002)
    assert figures["nf_dsb_6p5_db"] == pytest.approx(3.201 + 0.912, abs=0.002)
    assert figures["if_chain_share_6p5"] == pytest.approx(0.5, abs=1e-4)


def test_noise_without_an_if_chain_share_keeps_the_frozen_figure(tmp_path):
    write_noise_records(tmp_path, rf_chain=1e-30, if_chain=1e-30)
    result = run_post("benches.noise_post", tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert parse_figures(result.stdout, ["nf_frozen_6p5_db"])["nf_frozen_6p5_db"] == pytest.approx(6.0, abs=0.001)


@pytest.mark.parametrize("damage", ["missing_if", "wrong_frequency", "garbled", "totals", "no_transimpedance_point"])
def test_noise_refuses_a_broken_record(tmp_path, damage):
    write_noise_records(tmp_path)
    if damage == "missing_if":
        (tmp_path / "noise_if.raw").unlink()
    elif damage == "wrong_frequency":
        write_raw(tmp_path / "noise_rf.raw", 6.4e9, noise_columns(6.0, 4e-18, 2e-18))
    elif damage == "garbled":
        text = (tmp_path / "noise_rf.raw").read_text().splitlines()
        text[-1] = "\tbad"
        (tmp_path / "noise_rf.raw").write_text("\n".join(text) + "\n")
    elif damage == "totals":
        columns = noise_columns(6.0, 4e-18, 2e-18)
        columns[1] = ("onoise_spectrum", math.sqrt(8e-18))
        write_raw(tmp_path / "noise_rf.raw", 6.5e9, columns)
    else:
        frequency = np.array([0.5e9, 1.0e9])
        write_record(tmp_path / "transimpedance.txt", ("frequency", frequency), [("transimpedance", frequency * 0 + 5)])
    result = run_post("benches.noise_post", tmp_path)
    assert result.returncode != 0
    assert "nf_dsb_6p5_db" not in result.stdout


def break_record(path, damage):
    """A record removed, with one number garbled, or cut short of every window."""
    if damage == "missing":
        path.unlink()
    elif damage == "garbled":
        lines = path.read_text().splitlines()
        lines[1000] = lines[1000].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
    else:
        time = np.linspace(0, 3e-9, 601)
        write_record(path, ("time", time), [("v(ifp)", np.cos(time)), ("v(ifn)", np.cos(time))])


LEAK_LOS = {"2g6": 2.6e9, "6g0": 6.0e9, "10g1": 10.1e9}


def write_leak_records(folder, lo_peaks, if_peak=10e-3, sum_peak=5e-3):
    """One record for each LO: the LO, the 0.5 GHz IF and the RF plus LO product as differential tones."""
    time = np.linspace(0, 16e-9, 8001)
    for label, lo_hz in LEAK_LOS.items():
        lo = lo_peaks[label] / 2 * np.cos(2 * np.pi * lo_hz * time + 0.4)
        intermediate = if_peak / 2 * np.cos(2 * np.pi * 0.5e9 * time - 1.1)
        product = sum_peak / 2 * np.cos(2 * np.pi * (2 * lo_hz + 0.5e9) * time + 0.7)
        write_record(folder / f"lo_leak_{label}.txt", ("time", time),
                     [("v(ifp)", 1.3 + lo + intermediate + product), ("v(ifn)", 1.3 - lo - intermediate - product)])


def leak_values(stdout):
    return [float(line.split("=")[1]) for line in stdout.splitlines() if line.startswith("lo_if_dbm =")]


def test_lo_leak_of_known_tones_at_each_lo(tmp_path):
    # 1, 2 and 0.5 mV differential peaks into 100 ohm are -53.01, -46.99 and -59.03 dBm
    write_leak_records(tmp_path, {"2g6": 1e-3, "6g0": 2e-3, "10g1": 0.5e-3})
    result = run_post("benches.lo_leak_post", tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = parse_figures(result.stdout, ["lo_if_2g6_dbm", "lo_if_6g0_dbm", "lo_if_10g1_dbm", "if_6g0_dbm"])
    assert figures["lo_if_2g6_dbm"] == pytest.approx(-53.01, abs=0.01)
    assert figures["lo_if_6g0_dbm"] == pytest.approx(-46.99, abs=0.01)
    assert figures["lo_if_10g1_dbm"] == pytest.approx(-59.03, abs=0.01)
    assert figures["if_6g0_dbm"] == pytest.approx(-33.01, abs=0.01)
    assert leak_values(result.stdout) == pytest.approx([-53.01, -46.99, -59.03], abs=0.01)


@pytest.mark.parametrize("order", [("2g6", "10g1"), ("10g1", "2g6")])
def test_lo_leak_keeps_each_lo_apart(tmp_path, order):
    # A leak at one LO must not show at another, whichever carries it
    peaks = {"2g6": 1e-6, "6g0": 1e-6, "10g1": 1e-6}
    peaks[order[0]] = 2e-3
    write_leak_records(tmp_path, peaks)
    result = run_post("benches.lo_leak_post", tmp_path)
    figures = parse_figures(result.stdout, [f"lo_if_{order[0]}_dbm", f"lo_if_{order[1]}_dbm"])
    assert figures[f"lo_if_{order[0]}_dbm"] == pytest.approx(-46.99, abs=0.01)
    assert figures[f"lo_if_{order[1]}_dbm"] < -100.0
    assert max(leak_values(result.stdout)) == pytest.approx(-46.99, abs=0.01)


@pytest.mark.parametrize("damage", ["missing", "garbled", "short"])
def test_lo_leak_refuses_a_broken_record(tmp_path, damage):
    write_leak_records(tmp_path, {"2g6": 1e-3, "6g0": 1e-3, "10g1": 1e-3})
    break_record(tmp_path / "lo_leak_10g1.txt", damage)
    result = run_post("benches.lo_leak_post", tmp_path)
    assert result.returncode != 0
    assert "lo_if_10g1_dbm" not in result.stdout


IF_TONES = {"0g125": 0.125e9, "0g25": 0.25e9, "0g5": 0.5e9, "0g75": 0.75e9, "1g0": 1.0e9}


def write_if_response(folder, peaks):
    """Differential IF tones of the given peaks, with a 6 GHz LO and an RF tone beside them."""
    time = np.linspace(0, 16e-9, 8001)
    differential = 3e-3 * np.cos(2 * np.pi * 6e9 * time) + 2e-3 * np.cos(2 * np.pi * 6.5e9 * time)
    for label, frequency in IF_TONES.items():
        differential = differential + peaks[label] * np.cos(2 * np.pi * frequency * time + 0.3)
    write_record(folder / "if_response.txt", ("time", time),
                 [("v(ifp)", 1.3 + differential / 2), ("v(ifn)", 1.3 - differential / 2)])


def test_if_response_of_known_tones(tmp_path):
    # 20 mV peak into 100 ohm is -27.0 dBm, 27 dB above the -40 dBm RF, and half of it 6.02 dB less
    peaks = {"0g125": 20e-3, "0g25": 20e-3, "0g5": 20e-3, "0g75": 10e-3, "1g0": 5e-3}
    write_if_response(tmp_path, peaks)
    result = run_post("benches.if_response_post", tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = parse_figures(result.stdout, ["gain_if_0g5_db", "gain_if_0g75_db", "gain_if_1g0_db"])
    assert figures["gain_if_0g5_db"] == pytest.approx(13.01, abs=0.01)
    assert figures["gain_if_0g75_db"] == pytest.approx(13.01 - 6.02, abs=0.01)
    assert figures["gain_if_1g0_db"] == pytest.approx(13.01 - 12.04, abs=0.01)
    deviations = [float(line.split("=")[1]) for line in result.stdout.splitlines() if line.startswith("if_dev_db")]
    assert deviations == pytest.approx([0.0, -6.02], abs=0.01)


@pytest.mark.parametrize("low, high", [(40e-3, 10e-3), (10e-3, 40e-3)])
def test_if_response_edges_in_both_orders(tmp_path, low, high):
    peaks = {"0g125": 20e-3, "0g25": low, "0g5": 20e-3, "0g75": high, "1g0": 20e-3}
    write_if_response(tmp_path, peaks)
    result = run_post("benches.if_response_post", tmp_path)
    deviations = [float(line.split("=")[1]) for line in result.stdout.splitlines() if line.startswith("if_dev_db")]
    expected = [20 * math.log10(low / 20e-3), 20 * math.log10(high / 20e-3)]
    assert deviations == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("damage", ["missing", "garbled", "short"])
def test_if_response_refuses_a_broken_record(tmp_path, damage):
    write_if_response(tmp_path, dict.fromkeys(IF_TONES, 20e-3))
    break_record(tmp_path / "if_response.txt", damage)
    result = run_post("benches.if_response_post", tmp_path)
    assert result.returncode != 0
    assert "if_dev_db" not in result.stdout
