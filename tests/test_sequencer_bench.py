import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def copy_project(tmp_path):
    for folder in ("rtl", "tb", "benches"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    return tmp_path


def run_bench(root):
    return subprocess.run(["bash", "benches/sequencer.sh"], cwd=root, capture_output=True, text=True,
                          env={"PATH": os.environ["PATH"], "SIGNOFF_DIR": str(root / "out")})


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


@pytest.mark.parametrize("path, old, new", [
    ("rtl/sequencer.sv", "endmodule", ""),
    ("tb/sequencer_reset_tb.sv", '$display("reset_unknowns = %0d", unknowns);', ""),
    ("tb/sequencer_tb.sv", "    $finish;\n", "    wait (0);\n"),
], ids=["rtl that does not compile", "a bench that prints no figure", "a bench that hangs"])
def test_broken_bench_fails(tmp_path, path, old, new):
    root = copy_project(tmp_path)
    edit(root / path, old, new)
    done = run_bench(root)
    assert done.returncode != 0
    if path != "tb/sequencer_reset_tb.sv":
        assert "failures =" not in done.stdout
