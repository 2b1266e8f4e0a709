"""omtic: an 8-track standard-cell library and shuttle test chip for IHP SG13G2."""
import os
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"


class OmticError(Exception):
    """A user-facing error: printed as one line, exit code 2."""


def cores() -> int:
    """Cores this process may run on (CI may give 2 of a larger machine)."""
    return len(os.sched_getaffinity(0)) or 1
