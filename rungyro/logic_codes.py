"""Reset values of the calibration logic, read from its package.

The benches and the model run the codes that the logic sets out of reset, so
they read them from rtl/rungyro_pkg.sv rather than keep copies that could
drift from the logic.
"""

import re
from pathlib import Path

PACKAGE = Path(__file__).resolve().parent.parent / "rtl" / "rungyro_pkg.sv"


class LogicCodeError(ValueError):
    pass


def reset_value(name, path=PACKAGE):
    """The integer value of the package's `localparam ... NAME = W'dV;`."""
    try:
        text = Path(path).read_text()
    except OSError as exc:
        raise LogicCodeError(f"cannot read the logic's package: {exc}") from exc
    match = re.search(rf"\b{re.escape(name)}\s*=\s*\d*'d(\d+)\s*;", text)
    if not match:
        raise LogicCodeError(f"{path} sets no {name}")
    return int(match.group(1))


# the code above q_stop that calibration sets, and the pump code of every band
TRIM_MARGIN = reset_value("TRIM_MARGIN_RESET")
ICODE = reset_value("ICODE_RESET")
