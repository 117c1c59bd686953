"""Writes doc/extraction.rst, every row's figure on the schematic beside the extracted core, from
the spec/values.csv of two runs and the core's area from the core's own sign-off report.

    python3 doc/extraction_table.py SCHEMATIC_VALUES "schematic run" EXTRACTED_VALUES "extracted run" \
        CORE_REPORT "core run"
"""

import csv
import json
import sys
from pathlib import Path

OUTPUT = Path(__file__).resolve().parent / "extraction.rst"
CORNERS = ("tt", "ss_cold", "ff_hot")


class TableError(ValueError):
    pass


def figures(path):
    """row -> where -> (value, unit); samples fold into their worst magnitude, other
    variants (temperature, code) into the worst magnitude at their corner."""
    result, units = {}, {}
    with open(path, newline="") as handle:
        for line in csv.DictReader(handle):
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path}: garbled value in {line}") from None
            where = line["where"]
            if "sample" in where:
                where = "tt, worst sample"
            elif "sigma" in where:
                where = "tt, sigma"
            else:
                where = where.split()[0]
            row = result.setdefault(line["row"], {})
            if where not in row or abs(value) > abs(row[where]):
                row[where] = value
            units[line["row"]] = line["unit"]
    if not result:
        raise TableError(f"{path} holds no figure")
    return result, units


def order(where):
    corner = where.split(",")[0]
    return (CORNERS.index(corner) if corner in CORNERS else len(CORNERS), where)


def area(report_path):
    report = json.loads(Path(report_path).read_text())
    for name, value in report.get("figures", {}).items():
        if name.endswith("area_um2"):
            return float(value)
    raise TableError(f"{report_path} gives no area")


def table(schematic, schematic_run, extracted, extracted_run, core_report, core_run):
    before, units = figures(schematic)
    after, more = figures(extracted)
    units.update(more)
    lines = [
        "Extracted core against the schematic",
        "====================================",
        "",
        "Every row's figure with the core as drawn and extracted beside its figure on the",
        f"schematic. Schematic figures come from ``{schematic_run}``, extracted ones from",
        f"``{extracted_run}``. Where a row runs at several temperatures, codes or samples the",
        "figure of largest magnitude is shown.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - row",
        "     - where",
        "     - schematic",
        "     - extracted",
        "     - unit",
    ]
    for row in sorted(set(before) | set(after), key=lambda name: list(units).index(name)):
        places = sorted(set(before.get(row, {})) | set(after.get(row, {})), key=order)
        for where in places:
            first = before.get(row, {}).get(where)
            second = after.get(row, {}).get(where)
            lines += [f"   * - {row}", f"     - {where}",
                      f"     - {first:.4g}" if first is not None else "     - not run",
                      f"     - {second:.4g}" if second is not None else "     - not run",
                      f"     - {units[row]}"]
    lines += ["", f"The drawn core measures {area(core_report):.0f} um² (``{core_run}``).", ""]
    return "\n".join(lines)


def main(argv):
    if len(argv) != 7:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        OUTPUT.write_text(table(*argv[1:]))
    except (OSError, TableError, json.JSONDecodeError) as error:
        print(f"extraction_table: {error}", file=sys.stderr)
        return 1
    print(f"wrote {OUTPUT.name}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
