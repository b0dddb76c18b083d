import os
import re
from pathlib import Path

from lahfwd import spice


def need(name):
    value = os.environ.get(name)
    if not value:
        raise spice.SimulationError(f"${name} is not set; run this bench through signoff")
    return value


class Corner:
    """What signoff hands a command bench: the corner's header, the cells, the run folder and the supply."""

    def __init__(self, bench):
        self.bench = bench
        self.header = Path(need("SIGNOFF_HEADER"))
        self.netlist = Path(need("SIGNOFF_NETLIST"))
        self.folder = Path(need("SIGNOFF_DIR"))
        self.vdd = float(need("SIGNOFF_VDD"))
        self.name = os.environ.get("SIGNOFF_CORNER", "unnamed")
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise spice.SimulationError(f"{path} does not exist")
        self.mismatch = mismatch(self.header.read_text(errors="replace"))

    def preamble(self, title, includes=None):
        if includes is None:
            includes = [self.netlist]
        # wire_scale comes before the header, whose own value wins where a row sets one
        return "\n".join([
            f"lahfwd {self.bench} bench, {title}, {self.name}",
            ".param wire_scale=1",
            f'.include "{self.header}"',
            *(f'.include "{path}"' for path in includes),
            ".option method=trap",
        ])


MISMATCH = re.compile(r"^\s*\.param\s+MC_MM_SWITCH\s*=\s*(\S+)", re.IGNORECASE | re.MULTILINE)


def mismatch(header):
    """Whether a corner's header turns the kit's device mismatch on (a sample of a mismatch row)."""
    found = MISMATCH.findall(header)
    if not found:
        return False
    if found[-1] not in ("0", "1"):
        raise spice.SimulationError(f"the header sets MC_MM_SWITCH to {found[-1]!r}, neither 0 nor 1")
    return found[-1] == "1"
