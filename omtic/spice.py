"""ngspice runs with the kit's models: benches from benches/*.sp.j2, one session a bench."""
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

import jinja2
import numpy as np

from . import ROOT, OmticError, kit

BENCHES = ROOT / "benches"


def render(bench: str, **values) -> str:
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(BENCHES), undefined=jinja2.StrictUndefined)
    return env.get_template(f"{bench}.sp.j2").render(**values)


def run(deck: str, run_dir: Path, timeout: int = 600) -> float:
    """Run a deck in its own folder beside a copy of the kit's .spiceinit. Returns the wall time."""
    exe = shutil.which("ngspice")
    if not exe:
        raise OmticError("ngspice is not on PATH")
    run_dir.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit.root() / "libs.tech" / "ngspice" / ".spiceinit", run_dir / ".spiceinit")
    (run_dir / "deck.sp").write_text(deck)
    # one thread a session, sleeping not spinning when idle: sessions run side by side, and
    # spinning OpenMP threads of parallel sessions slow each other down a hundredfold
    env = dict(os.environ, PDK_ROOT=str(kit.root().parent), PDK="ihp-sg13g2",
               OMP_NUM_THREADS="1", OMP_WAIT_POLICY="passive")
    t0 = time.time()
    res = subprocess.run([exe, "-b", "deck.sp"], cwd=run_dir, env=env, capture_output=True, text=True,
                         timeout=timeout)
    (run_dir / "ngspice.log").write_text(res.stdout + res.stderr)
    # a measurement that finds no crossing is the bench's to judge, not a failed run
    errors = [ln for ln in res.stderr.splitlines() if "error" in ln.lower() and "measure" not in ln.lower()]
    if res.returncode != 0 or errors:
        raise OmticError(f"ngspice failed in {run_dir} (exit {res.returncode}); see ngspice.log")
    return time.time() - t0


def read_wrdata(path: Path, names: list) -> dict:
    """wrdata columns come in (time, value) pairs, one pair a vector."""
    if not path.is_file():
        raise OmticError(f"ngspice wrote no data {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(names):
        raise OmticError(f"{path}: {data.shape[1]} columns for {len(names)} vectors")
    out = {"time": data[:, 0]}
    out.update({n: data[:, 2 * i + 1] for i, n in enumerate(names)})
    return out


def crossings(t: np.ndarray, v: np.ndarray, level: float, rising: bool = None) -> np.ndarray:
    """Times at which v crosses level (linear interpolation); rising True/False selects a direction."""
    above = v >= level
    i = np.nonzero(above[1:] != above[:-1])[0]
    if rising is not None:
        i = i[above[i + 1] == rising]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def slope_at(t: np.ndarray, v: np.ndarray, level: float, rising: bool) -> np.ndarray:
    """dV/dt at each crossing of level in one direction (secant through the two samples around it)."""
    above = v >= level
    i = np.nonzero(above[1:] != above[:-1])[0]
    i = i[above[i + 1] == rising]
    return (v[i + 1] - v[i]) / (t[i + 1] - t[i])


def rising_edge(t: np.ndarray, v: np.ndarray, vdd: float) -> tuple:
    """Median rising edge as Larsson-Svensson measure it, VDD / (dV/dt at VDD/2), and its 10-90 %
    time / 0.8 (a 0-100 % figure); nan where v makes no such edge."""
    slopes = slope_at(t, v, vdd / 2, True)
    t10, t90 = crossings(t, v, 0.1 * vdd, True), crossings(t, v, 0.9 * vdd, True)
    ramps = [t90[t90 > a][0] - a for a in t10 if np.any(t90 > a)]
    return (float(vdd / np.median(slopes)) if len(slopes) else float("nan"),
            float(np.median(ramps) / 0.8) if ramps else float("nan"))


def number(text: str) -> float:
    """A SPICE number: 20p, 2n, 1.5u, 1e-9."""
    m = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*([fpnumkFPNUMK]?)\s*[sSvV]?\s*", text)
    if not m:
        raise OmticError(f"not a number: '{text}'")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}[m.group(2).lower()]
    return float(m.group(1)) * scale
