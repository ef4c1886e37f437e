import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
COSIM = ROOT / "build" / "cosim"
OPTIMUM = 20
CLOCK_NS = 5
DONE_DELAY = 4
WINDOW_CYCLES = 27
# one as the search applies START, one for each of the seven trials from START = 24, one as DONE rises
CLAMP_PULSES = 9


def run_deck(deck, folder):
    subprocess.run(["make", "-C", str(ROOT), "cosim"], check=True)
    run_dir = ROOT / "build" / "work" / folder
    run_dir.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copy(kit, run_dir / ".spiceinit")
    environment = dict(os.environ, PDK="ihp-sg13g2")
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=run_dir, env=environment,
                         capture_output=True, text=True, timeout=900)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log[-3000:]
    return log


def figure(log, name):
    found = re.search(rf"^{name} = ([-+.\deE]+)$", log, re.MULTILINE)
    assert found, f"{name} missing\n" + log[-3000:]
    return float(found.group(1))


def test_cosim_search_finds_optimum():
    log = run_deck(ROOT / "benches" / "cosim_check.sp", "cal")
    assert (COSIM / "cal_cosim.so").is_file()
    assert round(figure(log, "cal_code")) == OPTIMUM
    assert figure(log, "cal_done_v") > 0.6
    assert round(figure(log, "cal_clamp_pulses")) == CLAMP_PULSES


def test_sequencer_ends_calibration_after_done():
    log = run_deck(ROOT / "tests" / "cases" / "frontend_cosim_check.sp", "frontend_cosim")
    assert (COSIM / "frontend_cosim.so").is_file()
    assert round(figure(log, "seq_code")) == OPTIMUM
    assert abs(figure(log, "seq_run_after_done_ns") - DONE_DELAY * CLOCK_NS) < 0.5
    assert abs(figure(log, "seq_cal_fall_to_run_ns")) < 0.5
    assert abs(figure(log, "seq_window_after_run_ns") - WINDOW_CYCLES * CLOCK_NS) < 0.5
    assert figure(log, "seq_run_end_v") > 0.6
    assert figure(log, "seq_done_end_v") < 0.6
    assert round(figure(log, "seq_clamp_pulses")) == CLAMP_PULSES
    assert figure(log, "seq_clamp_before_int") == 0
