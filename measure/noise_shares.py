"""Each device's share of the output noise in a narrow band around 10 kHz, from the
integrated plot that the noise bench prints to noise_shares.txt."""

import os
import sys
from pathlib import Path

PREFIX = "onoise_total_"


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
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "noise_shares.txt"
    try:
        result = shares(path.read_text())
    except (OSError, SharesError) as error:
        print(f"error: noise shares: {error}", file=sys.stderr)
        return 1
    print("output noise power near 10 khz by device, largest first")
    for name, share in result[:12]:
        print(f"  {name:36s} {100 * share:6.2f} %")
    print(f"  {'all listed devices':36s} {100 * sum(share for _, share in result):6.2f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
