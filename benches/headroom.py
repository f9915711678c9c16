"""Worst base-collector and collector-emitter voltage of every HBT over LO cycles."""

import numpy as np

from measure import MeasureError, print_figure, worst
from measure.netlist import devices

from benches import leak_tester, tester
from benches.spice import Bench, main_guard

# Trim code, LO and whether the self-test runs, with its coupling closed at the middle code
CASES = [(code, flo, selftest) for selftest in (False, True) for flo in (6.0e9, 10.1e9) for code in (0, 31)]
SETTLE = 2e-9
STOP = 5e-9
# Peaks are read from the time points, so the step is held at 4 ps, that of a 12.5 GHz stimulus,
# which samples 2 fLO at 12.2 GHz about 20 times a period.
PEAK_HZ = 12.5e9
PORTS = ("rf lop lon ifp ifn ibias t0 t1 t2 t3 t4 selftest couple".split()
         + leak_tester.ZERO_PINS["i"] + leak_tester.ZERO_PINS["q"] + "flag_i flag_q vdd vddd 0".split())


def main():
    bench = Bench()
    text = bench.netlist.read_text() + bench.top.read_text()
    hbts = devices(text, "downmixer", "xdut", PORTS, "npn13G2")
    nets = sorted({net for terminals in hbts.values() for net in terminals[:3]} - {"0"})
    print(f"{len(hbts)} HBTs in the macro", flush=True)

    base_collector = {}
    collector_emitter = {}
    for code, flo, selftest in CASES:
        name = f"code{code}_lo{flo / 1e9:.1f}" + ("_selftest" if selftest else "")
        middle = leak_tester.MIDDLE_CODE
        inputs = leak_tester.fixed_inputs([(0, 1, 1, middle, middle)]) if selftest else ""
        data = bench.run(
            name,
            tester.macro(flo + tester.IF_HZ, flo, selftest_off=not selftest) + tester.fixed_code(code) + "\n" + inputs,
            tester.transient(STOP, PEAK_HZ),
            [f"v({net})" for net in nets],
            shunt=selftest,
        )
        after = data["time"] >= SETTLE
        if np.count_nonzero(after) < 100:
            raise MeasureError(f"run {name} holds too few points after {SETTLE * 1e9:g} ns")

        def voltage(net):
            return np.zeros(np.count_nonzero(after)) if net == "0" else data[f"v({net})"][after]

        vbc = {}
        vce = {}
        for device, (collector, base, emitter, _) in hbts.items():
            vbc[device] = float(np.max(voltage(base) - voltage(collector)))
            vce[device] = float(np.max(voltage(collector) - voltage(emitter)))
        device, value = worst(vbc)
        print(f"{name}: highest V_BC {value:.3f} V at {device}", flush=True)
        base_collector[f"{device} in {name}"] = value
        device, value = worst(vce)
        print(f"{name}: highest V_CE {value:.3f} V at {device}", flush=True)
        collector_emitter[f"{device} in {name}"] = value

    where, value = worst(base_collector)
    print(f"worst V_BC at {where}", flush=True)
    print_figure("vbc_max_v", value)
    where, value = worst(collector_emitter)
    print(f"worst V_CE at {where}", flush=True)
    print_figure("vce_max_v", value)


if __name__ == "__main__":
    main_guard(main)
