"""Verilog models: a specify block each, read by Icarus without warnings."""
import re
import subprocess


def test_each_model_has_a_specify_block(lib):
    for c in lib.values():
        text = c.verilog.read_text()
        assert f"module {c.name} (" in text and "specify" in text and "endspecify" in text, c.name
        spec = text[text.index("specify"):text.index("endspecify")]
        outs = [p for p, d in c.directions().items() if d == "output"]
        for pin, d in c.directions().items():
            if d == "input" and outs:
                assert re.search(rf"\b{pin}\b", spec), f"{c.name}: {pin} has no path or check"


def test_icarus_reads_models_without_warnings(lib, tmp_path):
    res = subprocess.run(["iverilog", "-Wall", "-gspecify", "-o", str(tmp_path / "a.out"),
                          *[str(c.verilog) for c in lib.values()]], capture_output=True, text=True)
    assert res.returncode == 0 and res.stderr.strip() == "", res.stderr
