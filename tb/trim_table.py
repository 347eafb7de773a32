"""Reset values of the trim table from the package"""

import re
from pathlib import Path

PACKAGE = Path(__file__).resolve().parent.parent / "rtl" / "yc_pkg.sv"
NAMES = ("TRIM_BELOW", "TRIM_BETWEEN", "TRIM_ABOVE")
LINE = re.compile(r"localparam\s+logic\s+signed\s+\[3:0\]\s+(TRIM_\w+)\s*=\s*(-?)4'sd(\d+)\s*;")


def read_trim_table(path=PACKAGE):
    """Signed trim codes indexed by gain outcome (below, between, above)."""
    values = {}
    for match in LINE.finditer(Path(path).read_text()):
        name, sign, magnitude = match.groups()
        value = -int(magnitude) if sign else int(magnitude)
        if name in values:
            raise ValueError(f"{name} is defined twice")
        if not -8 <= value <= 7:
            raise ValueError(f"{name} = {value} is outside a signed 4-bit code")
        values[name] = value
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ValueError(f"no {', '.join(missing)} in {path}")
    return tuple(values[name] for name in NAMES)
