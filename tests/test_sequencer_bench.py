import os
import shutil
import subprocess
from pathlib import Path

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


def test_rtl_that_does_not_compile_fails(tmp_path):
    root = copy_project(tmp_path)
    edit(root / "rtl/sequencer.sv", "endmodule", "")
    done = run_bench(root)
    assert done.returncode != 0
    assert "failures =" not in done.stdout


def test_bench_that_prints_no_figure_fails(tmp_path):
    root = copy_project(tmp_path)
    edit(root / "tb/sequencer_reset_tb.sv", '$display("reset_unknowns = %0d", unknowns);', "")
    done = run_bench(root)
    assert done.returncode != 0


def test_bench_that_hangs_fails(tmp_path):
    root = copy_project(tmp_path)
    edit(root / "tb/sequencer_tb.sv", "    $finish;\n", "    wait (0);\n")
    done = run_bench(root)
    assert done.returncode != 0
    assert "failures =" not in done.stdout
