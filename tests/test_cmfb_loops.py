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
