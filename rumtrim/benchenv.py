"""Corner settings handed to a command bench"""

import os
from dataclasses import dataclass
from pathlib import Path


class BenchSetupError(RuntimeError):
    """A variable that the bench needs is missing or unreadable."""


def _require(name):
    value = os.environ.get(name)
    if value is None or value == "":
        raise BenchSetupError(f"{name} is not set")
    return value


@dataclass
class Corner:
    name: str
    vdd: float
    dvdd: float
    temp: float
    header: Path
    netlist: Path
    workdir: Path

    @classmethod
    def from_environment(cls):
        try:
            corner = cls(
                name=_require("SIGNOFF_CORNER"),
                vdd=float(_require("SIGNOFF_VDD")),
                dvdd=float(_require("SIGNOFF_DVDD")),
                temp=float(_require("SIGNOFF_TEMP")),
                header=Path(_require("SIGNOFF_HEADER")),
                netlist=Path(_require("SIGNOFF_NETLIST")),
                workdir=Path(_require("SIGNOFF_DIR")),
            )
        except ValueError as exc:
            raise BenchSetupError(f"unreadable corner value: {exc}") from exc
        for path in (corner.header, corner.netlist):
            if not path.is_file():
                raise BenchSetupError(f"{path} does not exist")
        return corner
