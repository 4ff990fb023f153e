"""The specification's limits, read from the locked limits file at the project root.

The gates that share a figure with the sign-off (the arc error, the plain reference median)
take it from here, so the number is written once, in the file that signoff also reads.
"""

import tomllib
from functools import lru_cache
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PATH = ROOT / "signoff" / "flint-cv.limits.toml"
KEYS = ("reference_plain_pct", "arc_error_pct", "arc_error_ps")


class LimitsError(RuntimeError):
    pass


@lru_cache(maxsize=None)
def read(path=PATH):
    """The [limits] table, with every key the gates use present and a positive number."""
    path = Path(path)
    if not path.exists():
        raise LimitsError(f"limits file not found: {path} (copy the locked limits into signoff/)")
    try:
        with open(path, "rb") as f:
            data = tomllib.load(f)
    except tomllib.TOMLDecodeError as error:
        raise LimitsError(f"{path}: not readable TOML ({error})") from None
    table = data.get("limits")
    if not isinstance(table, dict):
        raise LimitsError(f"{path}: no [limits] table")
    missing = [k for k in KEYS if k not in table]
    if missing:
        raise LimitsError(f"{path}: [limits] has no {', '.join(missing)}")
    for key in KEYS:
        value = table[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise LimitsError(f"{path}: {key} = {value!r} is not a positive number")
    return {key: float(table[key]) for key in KEYS}


def arc_error_share(path=PATH):
    return read(path)["arc_error_pct"] / 100


def arc_error_ns(path=PATH):
    return read(path)["arc_error_ps"] / 1000


def reference_plain_share(path=PATH):
    return read(path)["reference_plain_pct"] / 100
