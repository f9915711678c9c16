"""LO power that reaches the RF source, from the isolation deck's record."""

import os
from pathlib import Path

from measure import print_figure, read_wrdata, tone, tone_power_dbm

from benches.spice import main_guard

LO_HZ = 6e9
LO_DBM = 0.0
WINDOW = (2e-9, 12e-9)


def main():
    data = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "isolation.txt", ["v(rf)"])
    leak = tone(data["time"], data["v(rf)"], LO_HZ, *WINDOW)
    isolation_db = LO_DBM - tone_power_dbm(abs(leak), 50.0)

    # 2 fLO, which no row judges
    second = tone(data["time"], data["v(rf)"], 2 * LO_HZ, *WINDOW)
    second_dbm = tone_power_dbm(abs(second), 50.0)

    print_figure("lo_rf_db", isolation_db)
    print_figure("lo2_rf_dbm", second_dbm)


if __name__ == "__main__":
    main_guard(main)
