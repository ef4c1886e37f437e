import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import cmfb_loops  # noqa: E402

OTA = """* ota
.subckt ota VDD VSS INP INN OUTP OUTN VCM IB
XM5 X1N CMC1 VSS VSS sg13_lv_nmos w=2u l=0.2u ng=1 m=40
XM6 X1P CMC1 VSS VSS sg13_lv_nmos w=2u l=0.2u ng=1 m=40
XM9 OUTP CMC2 VDD VDD sg13_lv_pmos w=4u l=0.3u ng=1 m=22
XM10 OUTN CMC2 VDD VDD sg13_lv_pmos w=4u l=0.3u ng=1 m=22
XM17 CMC2 CMC2 VDD VDD sg13_lv_pmos w=4u l=0.3u ng=1 m=1
XR3 X1N CMC1 VSS rppd w=0.5u l=38u m=1 b=0
.ends ota
"""


def test_each_loop_is_opened_at_its_two_load_gates():
    cut = cmfb_loops.cut_ota(OTA)
    assert cut.startswith(".subckt ota_cut VDD VSS INP INN OUTP OUTN VCM IB CMC1 CMC1G CMC2 CMC2G")
    assert "XM5 X1N CMC1G VSS" in cut and "XM6 X1P CMC1G VSS" in cut
    assert "XM9 OUTP CMC2G VDD" in cut and "XM10 OUTN CMC2G VDD" in cut
    # the diode and the sense resistor stay on the sense side
    assert "XM17 CMC2 CMC2 VDD" in cut
    assert "XR3 X1N CMC1 VSS" in cut


def test_a_missing_ota_fails():
    with pytest.raises(SystemExit):
        cmfb_loops.cut_ota(OTA.replace("ota", "amp"))


def test_a_loop_with_one_gate_fails():
    with pytest.raises(SystemExit):
        cmfb_loops.cut_ota(OTA.replace("XM6 X1P CMC1 ", "XM6 X1P BIAS "))


DECK = """rlo0 lo0 lo0s 25
vlo0 lo0s 0 {vdd}
vlo90 lo90s 0 0
"""


def test_lo0_is_held_low():
    held = cmfb_loops.hold_lo0(DECK, "0")
    assert "vlo0 lo0s 0 0\n" in held
    assert "{vdd}" not in held
    assert "vlo90 lo90s 0 0" in held


def test_a_deck_without_lo0_fails():
    with pytest.raises(SystemExit):
        cmfb_loops.hold_lo0(DECK.replace("vlo0", "vlo1"), "0")


def margins(high, low):
    figures = {}
    for name, *_ in cmfb_loops.LOOPS:
        figures[f"{name}_lo0_high_pm_deg"] = high
        figures[f"{name}_lo_low_pm_deg"] = low
    return figures


def test_the_worse_state_is_taken_in_both_orders():
    assert cmfb_loops.worst(margins(66.8, 44.6))["cmfb2"] == (44.6, "lo_low")
    assert cmfb_loops.worst(margins(44.6, 66.8))["cmfb2"] == (44.6, "lo0_high")


def test_a_missing_state_fails():
    figures = margins(60.0, 50.0)
    del figures["cmfb1_lo_low_pm_deg"]
    with pytest.raises(KeyError):
        cmfb_loops.worst(figures)
