"""Prints the results of make bench from the spec/table.md that signoff sim writes for each
bench, with each row's name from the specification in place of its description.

    python3 benches/table.py build/bench/tt thd openloop noise
"""

import argparse
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGURATION = ROOT / "signoff" / "rinola.toml"
HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
RULE = "|---|---|---|---|---|---|---|---|"
CELL = re.compile(r"(?<!\\)\|")


class TableError(RuntimeError):
    pass


def plain(text):
    return " ".join(text.replace("\\|", "|").split())


def row_names(configuration=CONFIGURATION):
    """{description: row name} over the configuration and the limits files it includes."""
    text = tomllib.loads(configuration.read_text())
    specs = list(text.get("spec", []))
    include = text.get("include", [])
    for path in [include] if isinstance(include, str) else include:
        specs += tomllib.loads((ROOT / path).read_text()).get("spec", [])
    names = {}
    for spec in specs:
        description = plain(spec.get("about", ""))
        if description in names:
            raise TableError(f"rows {names[description]} and {spec['name']} share one description")
        names[description] = spec["name"]
    return names


def rows(path, names):
    """The lines of one table.md, each with its row name first."""
    lines = [line.strip() for line in Path(path).read_text().splitlines() if line.strip()]
    if lines[:2] != [HEADER, RULE]:
        raise TableError(f"{path}: not the table that signoff sim writes")
    found = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in CELL.split(line)]
        if len(cells) != 10 or cells[0] or cells[-1]:
            raise TableError(f"{path}: unreadable line: {line}")
        description = plain(cells[1])
        if description not in names:
            raise TableError(f"{path}: no row of {CONFIGURATION.name} reads '{description}'")
        found.append([names[description], *cells[2:-1]])
    return found


def table(folder, benches, names):
    lines = [HEADER, RULE]
    for bench in benches:
        path = Path(folder) / bench / "spec" / "table.md"
        if not path.is_file():
            raise TableError(f"no table from bench {bench} ({path} not found)")
        lines += ["| " + " | ".join(cells) + " |" for cells in rows(path, names)]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/table.py", description=__doc__.split("\n\n")[0])
    parser.add_argument("folder", help="the corner's folder, with one signoff sim run folder a bench")
    parser.add_argument("benches", nargs="+", metavar="bench")
    options = parser.parse_args(argv)
    try:
        print(table(options.folder, options.benches, row_names()))
    except (TableError, OSError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
