import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "cal_search.sv", ROOT / "tests" / "logic" / "tb_cal_search.sv"]


def test_cal_search_directed(tmp_path):
    image = tmp_path / "tb_cal_search.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES)], check=True)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)

    summary = re.search(r"^(\d+) passed, (\d+) failed$", run.stdout, re.MULTILINE)
    assert summary, run.stdout + run.stderr
    assert int(summary.group(1)) > 0
    assert int(summary.group(2)) == 0, run.stdout
    assert run.returncode == 0, run.stdout + run.stderr
