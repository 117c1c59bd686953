import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def differences(committed, fresh, path=""):
    """(path, committed, fresh) for every value that differs or that one side lacks"""
    if isinstance(committed, dict) and isinstance(fresh, dict):
        for key in committed.keys() | fresh.keys():
            yield from differences(committed.get(key), fresh.get(key), f"{path}/{key}")
    elif isinstance(committed, list) and isinstance(fresh, list) and len(committed) == len(fresh):
        for index, (old, new) in enumerate(zip(committed, fresh)):
            yield from differences(old, new, f"{path}[{index}]")
    elif committed != fresh or type(committed) is not type(fresh):
        yield path, committed, fresh


def relative(old, new):
    numbers = all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in (old, new))
    if not numbers:
        return None
    return abs(new - old) / max(abs(old), abs(new), 1.0)


def summary(committed_path, fresh_path):
    """one line on how the two documents differ, or None when they match byte for byte"""
    texts = {}
    for path in (committed_path, fresh_path):
        if not Path(path).is_file():
            return f"{shown(path)} is missing"
        texts[path] = Path(path).read_bytes()
        if not texts[path].strip():
            return f"{shown(path)} is empty"
    if texts[committed_path] == texts[fresh_path]:
        return None

    documents = {}
    for path, text in texts.items():
        try:
            documents[path] = json.loads(text)
        except (json.JSONDecodeError, UnicodeDecodeError):
            return f"{shown(fresh_path)} differs from the committed one, and {shown(path)} is not valid JSON"
    found = list(differences(documents[committed_path], documents[fresh_path]))
    if not found:
        return (f"{shown(fresh_path)} differs from the committed one in its text only. "
                f"Commit {shown(fresh_path)} if the change is intended")

    numeric = [(relative(old, new), where) for where, old, new in found if relative(old, new) is not None]
    text = f"{shown(fresh_path)} differs from the committed one at {len(found)} value(s)"
    if numeric:
        largest, where = max(numeric)
        text += f", the largest {largest:.2g} at {where.lstrip('/')} (relative, absolute below 1)"
    drawn = [where for where, _, _ in found if where.startswith("/devices/")]
    text += "; the device table differs" if drawn else "; the device table agrees"
    return f"{text}. Commit {shown(fresh_path)} if the change is intended"


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if len(arguments) != 2:
        raise SystemExit("usage: python3 -m sizing.unchanged COMMITTED FRESH")
    committed, fresh = arguments
    problem = summary(committed, fresh)
    if problem:
        print(f"sizes: {problem}", file=sys.stderr)
        sys.exit(1)
    print(f"sizes: {shown(fresh)} matches {shown(committed)} byte for byte")


if __name__ == "__main__":
    main()
