"""Stands in for the kit's run_drc.py --mp: the rule tables finish, the extra-rules worker dies
(its log stops mid-run), the runner merges what it has into an empty report and exits 0."""
import sys
from pathlib import Path

args = dict(a.split("=", 1) for a in sys.argv[1:] if "=" in a)
run, top, stem = Path(args["--run_dir"]), args["--topcell"], Path(args["--path"]).stem
(run / f"{stem}_{top}_main.log").write_text("KLayout DRC run for tables 'main' completed in 1.00 seconds\n")
(run / f"{stem}_{top}_sg13g2_maximal.log").write_text("Memory Usage (1K) : deep mode is enabled\n")
(run / f"{stem}_{top}_full.lyrdb").write_text("<report-database><items/></report-database>\n")
print("sg13g2_maximal generated an exception: Command 'klayout' died with <Signals.SIGSEGV: 11>.")
