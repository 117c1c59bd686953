"""The common tail of the benches' post scripts: read the run's record, print its figures."""

import os
import sys
from pathlib import Path

from measure import liveness
from measure.thd import MeasureError


def report(record, figures, dead, digits=6):
    """Print figures(record) as name = value lines, and dead when the circuit was not live.
    A record that can't be read or measured is an error and returns 1."""
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / record
    try:
        live, result = figures(path)
    except (MeasureError, liveness.WindowError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, number in result.items():
        print(f"{name} = {number:.{digits}g}")
    if not live:
        print(f"dead: output, vbp or supply current out of its live window {dead}")
    return 0
