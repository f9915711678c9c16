"""Write one kit device from IHP's KLayout PCell library as a flat GDS cell."""

import os
import sys
import tempfile

import klayout.db

KLAYOUT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")


def load_library():
    # The kit's PCell code imports pya and writes preprocessed copies of itself to TMPDIR.
    sys.modules["pya"] = klayout.db
    sys.path[:0] = [KLAYOUT, os.path.join(KLAYOUT, "pycell4klayout-api", "source", "python")]
    os.environ["KLAYOUT"] = "1"
    tempfile.tempdir = tempfile.mkdtemp(prefix="sg13g2_pcell_")
    os.environ["TMPDIR"] = tempfile.tempdir
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev


def parameter(text):
    key, value = text.split("=", 1)
    return key, int(value) if key == "Nx" else value


def main():
    if len(sys.argv) < 4:
        sys.exit("usage: device.py OUTPUT.gds CELL PCELL [KEY=VALUE ...]")
    output, name, pcell = sys.argv[1:4]
    params = dict(parameter(text) for text in sys.argv[4:])

    load_library()
    layout = klayout.db.Layout()
    layout.technology_name = "sg13g2"
    top = layout.create_cell(name)
    device = layout.create_cell(pcell, "SG13_dev", params)
    if device is None:
        sys.exit(f"device.py: SG13_dev has no PCell {pcell}")
    top.insert(klayout.db.CellInstArray(device.cell_index(), klayout.db.Trans()))
    top.flatten(True)
    if top.bbox().empty():
        sys.exit(f"device.py: {pcell} {params} drew nothing")
    layout.write(output)


if __name__ == "__main__":
    main()
