"""Writes doc/crossings.rst from the spec/values.csv of each bench that make crossings ran.

    make crossings
    python3 doc/crossings_table.py build/signoff "make crossings on the tree of commit ..."
"""

import csv
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches.crossings import BENCHES, CROSSINGS  # noqa: E402

OUTPUT = Path(__file__).resolve().parent / "crossings.rst"
SIGN_OFF = [("tt", "tt", 3.3, 27, "typ"), ("ss_cold", "ss", 3.0, -20, "wcs"), ("ff_hot", "ff", 3.6, 85, "bcs")]
COLUMNS = [("thd", "THD (dBc)", "{:.2f}"), ("gain", "gain (V/V)", "{:.4f}"), ("dc_gain", "DC gain (dB)", "{:.1f}"),
           ("ugf", "f_u (MHz)", "{:.2f}"), ("phase_margin", "margin (deg)", "{:.1f}"),
           ("stability_gain4", "gain-4 margin (deg)", "{:.1f}"), ("noise", "noise (nV/rtHz)", "{:.2f}"),
           ("startup", "start-up (us)", "{:.2f}"), ("startup_unity", "unity start-up (us)", "{:.2f}")]


def read(folder):
    values = {}
    for bench in BENCHES:
        path = Path(folder) / f"crossings.sim.{bench}" / "spec" / "values.csv"
        if not path.exists():
            raise FileNotFoundError(f"{path} is missing, run make crossings first")
        with path.open(newline="") as handle:
            for line in csv.DictReader(handle):
                corner = line["where"].split()[0]
                values.setdefault((line["row"], corner), []).append(float(line["value"]))
    return values


def table(values, run):
    lines = [
        "Crossings",
        "=========",
        "",
        "The short benches run once outside CI at the crossings of the specification's",
        "ranges, beside the three sign-off corners, with the core extracted. The trim bench",
        "runs at the typical corner only and is not run here, and supply current is judged",
        "at the typical corner alone. Where a bench runs at two temperatures both figures are",
        f"shown. Figures from ``{run}``.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - corner",
        "     - process, supply, temperature, passives",
    ] + [f"     - {title}" for _, title, _ in COLUMNS]
    for name, process, vdd, temp, passives in SIGN_OFF + CROSSINGS:
        lines += [f"   * - {name}", f"     - {process}, {vdd} V, {temp} C, {passives}"]
        for row, _, form in COLUMNS:
            found = values.get((row, name))
            lines.append("     - " + (", ".join(form.format(v) for v in found) if found else "not run"))
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        OUTPUT.write_text(table(read(argv[1]), argv[2]))
    except (OSError, ValueError) as error:
        print(f"crossings_table: {error}", file=sys.stderr)
        return 1
    print(f"wrote {OUTPUT.name}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
