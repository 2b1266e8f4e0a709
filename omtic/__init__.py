"""omtic: an 8-track standard-cell library and shuttle test chip for IHP SG13G2."""
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"


class OmticError(Exception):
    """A user-facing error: printed as one line, exit code 2."""
