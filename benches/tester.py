"""The production tester around the downmixer, and the checks on its trim runs."""

import math
import subprocess
from pathlib import Path

import numpy as np

from measure import (MeasureError, decode_code, differential_component_dbm, resample, steady_filtered_energy,
                     tone_fit, tone_power_dbm)

from benches.spice import children_cpu

FIXTURE = Path("benches/macro.spice")
LOGIC_MODEL = Path("build/cosim/trim_cosim.vvp")
SELFTEST_OFF = Path("benches/selftest_off.spice")
RF_DBM = -40.0
TARGET_DBM = -32.0
IF_HZ = 0.5e9
LO_DBM = 0.0
LOAD_OHMS = 100.0

# Trim timeline. The clock rises on multiples of the period and the tester moves
# its outputs on the falling edges.
CLOCK_PERIOD = 20e-9
START_SAMPLE = 40e-9
# The tester reads the IF 60 to 70 ns after each code step. The trim bench compares the tail's
# settling with that wait (settle_ns, row trim_settle).
STEP = 80e-9
STEPS = 5
DETECT_WINDOW = 10e-9
# The detector's band-pass sections, series RLC into 100 ohm with a Q of 3 at the IF
BAND_INDUCTANCE = 3 * 100 / (2 * math.pi * IF_HZ)
BAND_CAPACITANCE = 1 / ((2 * math.pi * IF_HZ) ** 2 * BAND_INDUCTANCE)
# Detector energy on its 1 pF at the target power over one window
DETECT_ENERGY = 10 ** (TARGET_DBM / 10) * 1e-3 * DETECT_WINDOW / 1e-12
# The detector's reset switch opens this long before a window, 60 ps into the 100 ps fall of its
# control, which begins 100 ps before the window.
RESET_OPENS = 40e-12
# The tester's flop takes the comparator this long after a window ends. The clock crosses its
# threshold 50 ps into its 100 ps fall, and the clock bridge and inverter (10 ps each) lag the
# comparator's bridge (10 ps) by 10 ps.
FLOP_SAMPLE_DELAY = 60e-12
DONE_BY = START_SAMPLE + STEPS * STEP + 5e-9
TRIM_END = START_SAMPLE + STEPS * STEP + 10e-9
SOURCE_OHMS = 200
TRIM_TEMP = 27.0
TRIM_VDD = 2.5
TRIM_RF_HZ = 6.5e9
TRIM_LO_HZ = 6.0e9

# Gain runs at a fixed code read one IF period after the lines and the IF low-pass settle from the
# operating point. The gain then drifts by under 0.01 dB in 4 ns as VBIAS follows the LO's
# rectified base current.
GAIN_SETTLE = 2e-9
GAIN_WINDOW = 2e-9
GAIN_READ = (GAIN_SETTLE, GAIN_SETTLE + GAIN_WINDOW)
BAND = [(3.1e9, "3p1"), (4.5e9, "4p5"), (6.5e9, "6p5"), (8.5e9, "8p5"), (10.6e9, "10p6")]
# Products at the IF load beside the IF: its second and third harmonics, and the first three LO
# harmonics each with up to two IF periods either side. A window that holds whole periods of the
# IF but not of the RF and LO reads the IF by a fit that holds these.
PRODUCT_HARMONICS = 3
PRODUCT_SIDEBANDS = 2
PINS = ["t4", "t3", "t2", "t1", "t0"]
VECTORS = [f"v({pin})" for pin in PINS] + ["v(done)", "v(ifp)", "v(ifn)", "i(vdd)"]

# Trim logic alone in Icarus, its strobes answered from fixed-code runs
LOGIC_SOURCES = ("benches/logic/trim_steps.sv", "rtl/trim_sar.sv")
LOGIC_FLAGS = ["-g2012", "-Wall", "-Wno-timescale"]
LOGIC_GRID = 100e-12
# Two rising edges past the transistor trim's end, so that the hold check sees the logic clocked
LOGIC_END = TRIM_END + 2 * CLOCK_PERIOD


def code_sample(k):
    return START_SAMPLE + k * STEP


def detect_window(k):
    start = code_sample(k) + STEP - CLOCK_PERIOD
    return start, start + DETECT_WINDOW


def rf_amplitude(dbm):
    """Open-circuit peak of a 50 ohm source with this available power."""
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (dbm / 10))


def lo_amplitude(dbm):
    """Open-circuit peak of each side of a 100 ohm differential source."""
    return math.sqrt(8 * 100 * 1e-3 * 10 ** (dbm / 10)) / 2


def macro(frf, flo, rf_dbm=RF_DBM, lo_dbm=LO_DBM, selftest_off=True):
    """The macro with its supplies, sources and IF load, and the self-test held off unless the
    bench drives it."""
    off = f".include {SELFTEST_OFF.resolve()}" if selftest_off else ""
    return f"""
.include {FIXTURE.resolve()}
{off}
vrf rf_source 0 dc 0 sin(0 {rf_amplitude(rf_dbm):.6g} {frf:.6g})
rrf rf_source rf 50
vlop lop_source 0 dc 0 sin(0 {lo_amplitude(lo_dbm):.6g} {flo:.6g})
vlon lon_source 0 dc 0 sin(0 {-lo_amplitude(lo_dbm):.6g} {flo:.6g})
rlop lop_source lop 50
rlon lon_source lon 50
"""


def fixed_code(code, then=None, at=None):
    """T[4:0] held at a code, or stepping to code `then` at time `at` with 100 ps edges,
    through the same source resistance as the logic's bridges."""
    lines = []
    for bit, pin in zip(range(4, -1, -1), PINS):
        level = "{vddd}" if (code >> bit) & 1 else "0"
        if then is not None:
            after = "{vddd}" if (then >> bit) & 1 else "0"
            level = f"pwl(0 {level} {at * 1e9:g}n {level} {at * 1e9 + 0.1:g}n {after})"
        lines.append(f"v{pin} {pin}_source 0 {level}")
        lines.append(f"r{pin} {pin}_source {pin} {SOURCE_OHMS}")
    lines.append("vdone done 0 {vddd}")
    return "\n".join(lines)


def toggle_pwl(edges):
    """PWL text of a logic level that toggles at the given times with 100 ps edges."""
    points = ["0 0"]
    level = 0
    for time in edges:
        points.append(f"{time * 1e9:.4f}n {level}")
        level = 1 - level
        points.append(f"{(time + 100e-12) * 1e9:.4f}n {level}")
    return "pwl(" + " ".join(points) + ")"


def _detector(reset_edges):
    """The tester's IF power detector, its energy reset before each window."""
    return f"""bif_difference if_difference 0 v=v(ifp)-v(ifn)
lband1 if_difference band1 {BAND_INDUCTANCE:.6g}
cband1 band1 band1_out {BAND_CAPACITANCE:.6g}
rband1 band1_out 0 100
bband_buffer band2_in 0 v=v(band1_out)
lband2 band2_in band2 {BAND_INDUCTANCE:.6g}
cband2 band2 band2_out {BAND_CAPACITANCE:.6g}
rband2 band2_out 0 100
bsquare 0 energy i=v(band2_out)*v(band2_out)/100
cenergy energy 0 1p
vdetect_reset detect_reset 0 {toggle_pwl(reset_edges)}
sdetect_reset energy 0 detect_reset 0 tester_switch
.model tester_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12
"""


def sar():
    """Tester and trim logic in d_cosim. The logic's outputs drive T[4:0] through bridges."""
    strobe_edges = []
    reset_edges = []
    for k in range(STEPS):
        strobe_edges += [code_sample(k) + STEP - CLOCK_PERIOD / 2, code_sample(k) + STEP + CLOCK_PERIOD / 2]
        start, _ = detect_window(k)
        reset_edges += [start - 300e-12, start - 100e-12]
    resistors = "\n".join(f"r{pin} {pin}_bridge {pin} {SOURCE_OHMS}" for pin in PINS)
    return f"""
vclock clock_level 0 pulse(0 1 0 100p 100p {CLOCK_PERIOD / 2 * 1e9 - 0.1:.4f}n {CLOCK_PERIOD * 1e9:.4f}n)
vreset reset_level 0 {toggle_pwl([15e-9])}
vstart start_level 0 {toggle_pwl([START_SAMPLE - 10e-9, START_SAMPLE + 10e-9])}
vstrobe strobe_level 0 {toggle_pwl(strobe_edges)}
atester_in [clock_level reset_level start_level strobe_level] [clk rst_n start strobe] tester_adc
.model tester_adc adc_bridge in_low=0.5 in_high=0.5 rise_delay=10p fall_delay=10p

* band-pass, square law over whole IF periods, and comparator
{_detector(reset_edges)}bcompare above_level 0 v=v(energy) > {DETECT_ENERGY:.6g} ? 1 : 0
atester_compare [above_level] [above_now] tester_adc
aclock_inverter clk clk_n tester_inverter
aabove above_now clk_n null null above null tester_flop
.model tester_inverter d_inverter rise_delay=10p fall_delay=10p
.model tester_flop d_dff clk_delay=100p set_delay=100p reset_delay=100p rise_delay=10p fall_delay=10p ic=0

* trim logic
atrim [clk rst_n start strobe above] [trim4 trim3 trim2 trim1 trim0 trim_done] trim_logic
.model trim_logic d_cosim simulation="ivlng" sim_args=["trim_cosim.vvp"] delay=100p
abridge [trim4 trim3 trim2 trim1 trim0 trim_done] [t4_bridge t3_bridge t2_bridge t1_bridge t0_bridge done_bridge] logic_bridge
.model logic_bridge dac_bridge out_low=0 out_high={{vddd}} out_undef={{vddd/2}} t_rise=100p t_fall=100p
{resistors}
rdone done_bridge done {SOURCE_OHMS}
cdone done 0 10f
"""


def code_at(data, time, vddd):
    """Code on the T pins at a time."""
    t = data["time"]
    levels = [float(np.interp(time, t, data[f"v({pin})"])) for pin in PINS]
    return decode_code(levels, vddd)


def latched_code(data, vddd, window=None):
    """Check that the trim ran and return its code.

    done must rise after the fifth strobe and before DONE_BY, and the code on the
    T pins must stay the latched code through the IF window.
    """
    t = data["time"]
    done = data["v(done)"]
    high = np.nonzero(done > vddd / 2)[0]
    if high.size == 0:
        raise MeasureError("done never rose: the trim did not run")
    rose = t[high[0]]
    if not code_sample(STEPS - 1) + STEP - 5e-9 < rose <= DONE_BY:
        raise MeasureError(f"done rose at {rose * 1e9:.1f} ns, outside the fifth step")
    if not np.all(done[high[0]:] > vddd / 2):
        raise MeasureError("done fell again after the trim")
    code = code_at(data, rose + 2e-9, vddd)
    if window is not None:
        for time in np.linspace(window[0], window[1], 5):
            seen = code_at(data, time, vddd)
            if seen != code:
                raise MeasureError(f"code {seen} at {time * 1e9:.1f} ns differs from the latched code {code}")
    return code


def products(flo):
    """Frequencies at the IF load beside the IF that a fit of a short window holds."""
    frequencies = {harmonic * IF_HZ for harmonic in range(2, 4)}
    for harmonic in range(1, PRODUCT_HARMONICS + 1):
        for sideband in range(-PRODUCT_SIDEBANDS, PRODUCT_SIDEBANDS + 1):
            frequency = harmonic * flo + sideband * IF_HZ
            if frequency > 0 and all(abs(frequency - other) > 1e6 for other in frequencies | {IF_HZ}):
                frequencies.add(frequency)
    return sorted(frequencies)


def _whole(window, frequency):
    periods = (window[1] - window[0]) * frequency
    return abs(periods - round(periods)) <= 1e-6 * periods


def load_dbm(data, frequency, flo, window):
    """Power in dBm of one component of the IF load's voltage, the IF or the LO, with the RF an IF
    above the LO.

    The window must hold whole IF periods. Where it also holds whole RF and LO periods the
    component is read by a DFT, otherwise by a fit that holds the IF and the products.
    """
    t = data["time"]
    if not _whole(window, IF_HZ):
        raise MeasureError(f"window does not hold whole periods of {IF_HZ:.4g} Hz")
    if _whole(window, flo + IF_HZ) and _whole(window, flo):
        points = int(round((window[1] - window[0]) * (flo + IF_HZ) * 64))
        return differential_component_dbm(t, data["v(ifp)"], data["v(ifn)"], frequency, window[0], window[1],
                                          LOAD_OHMS, points=points)
    others = [each for each in products(flo) + [IF_HZ] if abs(each - frequency) > 1e6]
    phasor = tone_fit(t, data["v(ifp)"] - data["v(ifn)"], frequency, window[0], window[1], others)
    return tone_power_dbm(phasor, LOAD_OHMS)


def gain_db(data, frf, flo, window, rf_dbm=RF_DBM):
    """Conversion gain: IF power into the differential load over the RF available power."""
    if not math.isclose(frf - flo, IF_HZ):
        raise MeasureError(f"RF {frf:.4g} Hz and LO {flo:.4g} Hz are not an IF apart")
    return load_dbm(data, IF_HZ, flo, window) - rf_dbm


def logic_line(line):
    """One line of the Icarus bench: ("step", step, code), ("level", time, code, done), ("end", time)
    or ("finish",) for Icarus's own last line.

    An unknown level, a garbled line or any other line fails.
    """
    words = line.split()
    if len(words) == 4 and words[0] == "step" and words[2] == "code" and words[1].isdigit() \
            and words[3].isdigit():
        return "step", int(words[1]), int(words[3])
    if len(words) == 4 and words[0] == "level" and words[1].isdigit() and len(words[2]) == 5 \
            and len(words[3]) == 1 and not set(words[2] + words[3]) - {"0", "1"}:
        return "level", int(words[1]) * 1e-12, int(words[2], 2), int(words[3])
    if len(words) == 2 and words[0] == "end" and words[1].isdigit():
        return "end", int(words[1]) * 1e-12
    if len(words) == 6 and words[1:4] == ["$finish", "called", "at"]:
        return ("finish",)
    raise MeasureError(f"trim logic printed an unexpected or unknown line: {line.strip()!r}")


def logic_code(text):
    """Code latched in the Icarus bench's output, read as from the T pins and done of a transistor
    record, 1 V high.

    The output must hold five steps in order, levels from time 0 and its end at LOGIC_END. done must
    rise after the fifth strobe and stay high, and the code must hold from DONE_BY to LOGIC_END.
    """
    items = [logic_line(line) for line in text.splitlines() if line.strip()]
    steps = [item[1] for item in items if item[0] == "step"]
    levels = [item[1:] for item in items if item[0] == "level"]
    ends = [item[1] for item in items if item[0] == "end"]
    if steps != list(range(STEPS)):
        raise MeasureError(f"trim logic asked for steps {steps}, not 0 to {STEPS - 1}")
    if len(ends) != 1 or not math.isclose(ends[0], LOGIC_END, abs_tol=1e-15):
        raise MeasureError(f"trim logic did not end once at {LOGIC_END * 1e9:g} ns")
    if items[-1] != ("finish",) or items.count(("finish",)) != 1:
        raise MeasureError("trim logic did not finish once, after its end")
    if not levels or levels[0][0] != 0.0:
        raise MeasureError("trim logic printed no level at time 0")

    time = np.arange(0.0, LOGIC_END + LOGIC_GRID / 2, LOGIC_GRID)
    codes = np.zeros(time.size, dtype=int)
    done = np.zeros(time.size)
    for start, code, level in levels:
        later = time >= start - LOGIC_GRID / 100
        codes[later] = code
        done[later] = level
    data = {"time": time, "v(done)": done}
    for bit, pin in zip(range(4, -1, -1), PINS):
        data[f"v({pin})"] = ((codes >> bit) & 1).astype(float)
    return latched_code(data, 1.0, (DONE_BY, LOGIC_END))


def stepped_trim(folder, above_target, root=Path(".")):
    """Code that trim_sar latches in Icarus when above_target(step, code) answers each of its steps."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sources = [(Path(root) / source).resolve() for source in LOGIC_SOURCES]
    for source in sources:
        if not source.is_file():
            raise MeasureError(f"{source} is missing")

    binary = folder / "trim_steps.vvp"
    start = children_cpu()
    built = subprocess.run(["iverilog", *LOGIC_FLAGS, "-s", "trim_steps", "-o", str(binary), *map(str, sources)],
                           cwd=folder, capture_output=True, text=True)
    cpu = children_cpu() - start
    if built.returncode != 0:
        raise MeasureError(f"trim logic did not compile: {(built.stdout + built.stderr).strip()[:300]}")

    # A line that cannot be read stops the run at once: the logic would otherwise wait for an answer.
    lines = []
    with subprocess.Popen(["vvp", "-n", str(binary)], cwd=folder, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True) as logic:
        try:
            for line in logic.stdout:
                lines.append(line)
                item = logic_line(line) if line.strip() else ()
                if item[:1] == ("step",):
                    above = above_target(item[1], item[2])
                    if not isinstance(above, bool):
                        raise MeasureError(f"the answer at step {item[1]} is {above!r}, not True or False")
                    logic.stdin.write(f"{int(above)}\n")
                    logic.stdin.flush()
        finally:
            (folder / "trim_steps.log").write_text("".join(lines))
            logic.stdin.close()

        # The fixed-code runs were reaped and counted already, so the wait counts the logic alone.
        start = children_cpu()
        status = logic.wait()
        cpu += children_cpu() - start
    print(f"trim logic in Icarus: CPU time {cpu:.1f} s", flush=True)
    if status != 0:
        raise MeasureError(f"trim logic exited with status {status}")
    return logic_code("".join(lines))


def band_pass(frequency):
    """The tester's band-pass, two series RLC sections into 100 ohm with a buffer between them."""
    omega = 2 * math.pi * frequency
    section = 100 / (100 + 1j * omega * BAND_INDUCTANCE + 1 / (1j * omega * BAND_CAPACITANCE))
    return section**2


def detector_margin_db(data):
    """The tester's detector at the flop's sample of a trim step, against its threshold, from the
    steady state of a fixed-code run at the trim conditions.

    The detector is the one of the whole trim, integrating from RESET_OPENS before its window to
    the flop's sample. The run is periodic over the 2 ns of whole IF, RF and LO periods from
    GAIN_SETTLE, so its continuation stands for the IF that the detector sees 60 ns after a step.
    """
    start, end = detect_window(0)
    start, end = start - code_sample(0), end - code_sample(0)
    for frequency in (TRIM_RF_HZ, TRIM_LO_HZ):
        if not _whole((0.0, GAIN_WINDOW), frequency):
            raise MeasureError(f"{GAIN_WINDOW * 1e9:g} ns does not hold whole periods of {frequency:.4g} Hz")
    energy = steady_filtered_energy(data["time"], data["v(ifp)"] - data["v(ifn)"], GAIN_WINDOW, GAIN_SETTLE,
                                    band_pass, start - RESET_OPENS, end + FLOP_SAMPLE_DELAY, 100.0) / 1e-12
    if energy <= 0.0:
        raise MeasureError("the detector holds no energy at the flop's sample")
    return 10 * math.log10(energy / DETECT_ENERGY)


def trim_run(bench, name, code):
    """A fixed-code run at the trim conditions: 6.5 GHz RF, 6.0 GHz LO, 27 C and 2.5 V."""
    return bench.run(name, macro(TRIM_RF_HZ, TRIM_LO_HZ) + fixed_code(code),
                     transient(GAIN_READ[1], TRIM_RF_HZ), ["v(ifp)", "v(ifn)"],
                     temp=TRIM_TEMP, vdd=TRIM_VDD)


def trim_gain_db(data):
    """Gain of a trim_run record."""
    return gain_db(data, TRIM_RF_HZ, TRIM_LO_HZ, GAIN_READ)


def production_trim(bench, runs=None):
    """Code that the logic latches at the corner's process, 27 C and 2.5 V.

    trim_sar runs in Icarus. Each strobe is answered by the tester's detector, read from a
    fixed-code run at the code under test. runs maps codes to trim_run records already made.
    """
    runs = {} if runs is None else runs

    def above_target(step, code):
        if code not in runs:
            runs[code] = trim_run(bench, f"trim_step{step}_code{code:02d}", code)
        margin = detector_margin_db(runs[code])
        print(f"step {step}, code {code}: detector {margin:+.3f} dB from the target at the flop's sample", flush=True)
        return margin > 0.0

    return stepped_trim(bench.folder / "trim_logic", above_target, bench.root)


def gain_at(bench, name, code, frf, rf_dbm=RF_DBM, temp=None, vdd=None):
    """Gain at a fixed code from one short run, read after the tail and lines settle."""
    flo = frf - IF_HZ
    data = bench.run(name, macro(frf, flo, rf_dbm=rf_dbm) + fixed_code(code), transient(GAIN_READ[1], frf),
                     ["v(ifp)", "v(ifn)"], temp=temp, vdd=vdd)
    return gain_db(data, frf, flo, GAIN_READ, rf_dbm=rf_dbm)


def supply_mw(data, vdd, window):
    """Mean VDD power over a window of whole IF periods."""
    t = data["time"]
    periods = (window[1] - window[0]) * IF_HZ
    if abs(periods - round(periods)) > 1e-6 * periods:
        raise MeasureError("power window does not hold whole IF periods")
    grid, current = resample(t, data["i(vdd)"], window[0], window[1], 20001)
    return -float(np.mean(current)) * vdd * 1e3


def transient(stop, highest_hz):
    """Transient command whose step limit is 1/(20 f) of the highest stimulus frequency, in whole ps."""
    step_ps = math.floor(1e12 / (20 * highest_hz))
    if step_ps < 1:
        raise MeasureError(f"no step limit of a whole ps suits {highest_hz:.4g} Hz")
    return f"tran {step_ps}p {stop * 1e9:.4f}n 0 {step_ps}p"
