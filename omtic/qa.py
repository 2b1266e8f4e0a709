"""The extra QA deck (qa/dynamic_nodes.rb) over every cell: kit LVS extracts each cell's row, the
deck finds its dynamic nodes and asks for a keeper or the cell's documented retention."""
import subprocess
from pathlib import Path

from . import ROOT, OmticError, cells as cells_mod, verify
from .retention import path as retention_path

DECK = ROOT / "qa" / "dynamic_nodes.rb"


def deck(netlist: Path, retention: list, report: Path) -> dict:
    cmd = [cells_mod.klayout(), "-b", "-r", str(DECK), "-rd", f"netlist={netlist}", "-rd", f"report={report}"]
    if retention:
        cmd += ["-rd", f"retention={','.join(str(p) for p in retention)}"]
    res = subprocess.run(cmd, capture_output=True, text=True)
    if res.returncode != 0 or not report.is_file():
        raise OmticError(f"QA deck failed on {netlist}: {(res.stderr or res.stdout).strip()[:200]}")
    lines = report.read_text().splitlines()
    if not lines or not lines[-1].startswith("QA "):
        raise OmticError(f"QA deck gave no verdict on {netlist}")
    return {"passed": lines[-1] == "QA PASS", "lines": lines[:-1], "summary": lines[-2] if len(lines) > 1 else ""}


def run(tpl, gds: Path, chosen: list, lib: dict, run_dir: Path, extracted: bool = False) -> dict:
    """extracted: run_dir already holds a kit LVS run of these cells (verify.lvs); else run it."""
    if not extracted:
        verify.lvs(tpl, gds, chosen, lib, run_dir)
    out = {}
    for c in chosen:
        nets = list((run_dir / c.name).glob("*_extracted.cir"))
        if not nets:
            raise OmticError(f"{c.name}: the kit LVS wrote no extracted netlist")
        ret = [retention_path(c)] if retention_path(c).is_file() else []
        out[c.name] = deck(nets[0], ret, run_dir / c.name / "qa.txt")
    return out


def report(results: dict) -> str:
    rows = ["# Dynamic nodes (qa/dynamic_nodes.rb on the layout netlist)", "",
            "A dynamic node is precharged (predischarged) by a clocked device, evaluated by the other",
            "device type and has no static path to the other rail; it needs a keeper or a retention time.",
            "", "| cell | result | dynamic nodes |", "|---|---|---|"]
    for name, r in sorted(results.items()):
        nodes = [ln.split(" ", 1)[1] for ln in r["lines"][:-1]]
        rows.append(f"| {name} | {'PASS' if r['passed'] else 'FAIL'} | {'; '.join(nodes) or 'none'} |")
    return "\n".join(rows) + "\n"
