import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "build" / "cosim" / "cal_cosim.so"
RUN_DIR = ROOT / "build" / "work" / "cal"
OPTIMUM = 20


def test_cosim_search_finds_optimum():
    subprocess.run(["make", "-C", str(ROOT), "cosim"], check=True)
    assert LIBRARY.is_file()

    RUN_DIR.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copy(kit, RUN_DIR / ".spiceinit")
    environment = dict(os.environ, PDK="ihp-sg13g2")
    run = subprocess.run(["ngspice", "-b", str(ROOT / "benches" / "cosim_check.sp")],
                         cwd=RUN_DIR, env=environment, capture_output=True, text=True, timeout=900)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log[-3000:]

    code = re.search(r"^cal_code = ([-+.\deE]+)$", log, re.MULTILINE)
    done = re.search(r"^cal_done_v = ([-+.\deE]+)$", log, re.MULTILINE)
    assert code and done, log[-3000:]
    assert round(float(code.group(1))) == OPTIMUM
    assert float(done.group(1)) > 0.6
