"""Each device's share of the output noise in narrow bands around 1 Hz and 10 kHz, from the
integrated plots that the noise shares bench prints."""

import os
import sys
from pathlib import Path

PREFIX = "onoise_total_"
GROUPS = {"mirror": ("xp1", "xp2"), "pair": ("xm1", "xm2"), "sinks": ("xs1", "xs2")}


class SharesError(ValueError):
    pass


def read(text):
    """Every onoise_total line as name to value (the total under the empty name)."""
    values = {}
    for line in text.splitlines():
        name, equals, value = line.partition("=")
        name = name.strip()
        if not equals or not name.startswith("onoise_total"):
            continue
        try:
            values[name[len(PREFIX):] if name != "onoise_total" else ""] = float(value)
        except ValueError:
            raise SharesError(f"garbled line: {line.strip()}") from None
    return values


def device(name):
    """n.xdut.xcore.xfc.xm1.nsg13_hv_pmos is device xdut.xcore.xfc.xm1; r.rsrc is rsrc."""
    kind, _, path = name.partition(".")
    parts = path.split(".")
    return ".".join(parts[:-1]) if kind == "n" and len(parts) > 1 else path


def shares(text):
    """(device, share of the output noise power), largest first. A generator line
    (a device's name with a suffix) is left out, so each device counts once."""
    values = read(text)
    total = values.pop("", None)
    if total is None or not total > 0:
        raise SharesError("no positive onoise_total in the listing")
    names = sorted(values)
    devices = [name for index, name in enumerate(names)
               if not any(name.startswith(other + "_") for other in names[:index])]
    if not devices:
        raise SharesError("no device lines in the listing")
    result = [(device(name), values[name] ** 2 / total ** 2) for name in devices]
    return sorted(result, key=lambda item: -item[1])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    bands = {}
    try:
        for band in ("1hz", "10k"):
            bands[band] = dict(shares((folder / f"noise_shares_{band}.txt").read_text()))
    except (OSError, SharesError) as error:
        print(f"error: noise shares: {error}", file=sys.stderr)
        return 1
    print("output noise power by device, largest at 1 hz first")
    print(f"  {'device':36s} {'1 hz':>8s} {'10 khz':>8s}")
    order = sorted(bands["1hz"], key=lambda name: -bands["1hz"][name])
    for name in order[:12]:
        print(f"  {name:36s} {100 * bands['1hz'][name]:7.2f}% {100 * bands['10k'].get(name, 0.0):7.2f}%")
    for group, members in GROUPS.items():
        for band, table in bands.items():
            share = sum(value for name, value in table.items() if name.split(".")[-2:-1] == ["xfc"]
                        and name.split(".")[-1] in members)
            print(f"{group}_{band}_pct = {100 * share:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
