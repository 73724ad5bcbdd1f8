import os
import shutil
import subprocess

import pytest

from conftest import ROOT


def logic_bench(folder, edit=None):
    for part in ("rtl", "tb", "scripts"):
        shutil.copytree(ROOT / part, folder / part)
    if edit:
        file, old, new = edit
        text = (folder / file).read_text()
        assert old in text
        (folder / file).write_text(text.replace(old, new))
    # iverilog takes TEMP as its scratch folder
    environment = {name: value for name, value in os.environ.items() if name != "TEMP"}
    environment["SIGNOFF_DIR"] = str(folder / "run")
    return subprocess.run(["bash", "scripts/logic.sh"], cwd=folder, text=True, capture_output=True, env=environment)


def test_a_clean_copy_prints_each_figure_once(tmp_path):
    done = logic_bench(tmp_path)
    assert done.returncode == 0, done.stderr
    assert done.stdout.count("failures = ") == 1
    assert done.stdout.count("reset_unknowns = ") == 1


@pytest.mark.parametrize("edit", [
    ("rtl/cal_sar.sv", "endmodule", "endmodul"),
    ("tb/cal_sar_tb.sv", '$display("failures = %0d", failures);', ""),
    ("tb/cal_sar_reset_tb.sv", '$display("reset_unknowns = %0d", unknowns);', '$display("reset_unknowns = ?");'),
], ids=["rtl_syntax", "no_failures_figure", "garbled_reset_figure"])
def test_a_broken_bench_fails(tmp_path, edit):
    done = logic_bench(tmp_path, edit)
    assert done.returncode != 0
