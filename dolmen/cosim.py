from dolmen.bench import ROOT, bit_sources

LIBRARY = ROOT / "build/cosim/cal_cosim.so"
OUTPUTS = "done strobe preset hold int rst c5 c4 c3 c2 c1 c0"
PINS = "done_d dstrobe dpreset dhold dint drst c5 c4 c3 c2 c1 c0"


def logic_block(start_code, clock, reset_end, cal_start, cal_end):
    """cal_search in d_cosim: analog pins in through adc_bridge, out through dac_bridge into the pins' buffers."""
    if not LIBRARY.exists():
        raise SystemExit(f"{LIBRARY} is missing: run make cosim")
    digital_out = " ".join(f"q_{name}" for name in OUTPUTS.split())
    return (
        f"vclk clk_a 0 pulse(0 {{vdd}} {clock / 2:g} 30p 30p {clock / 2 - 30e-12:g} {clock:g})\n"
        f"vrst rst_n_a 0 pwl(0 0 {reset_end:g} 0 {reset_end + 30e-12:g} {{vdd}})\n"
        f"vcal_en cal_en 0 pwl(0 0 {cal_start:g} 0 {cal_start + 30e-12:g} {{vdd}} "
        f"{cal_end:g} {{vdd}} {cal_end + 30e-12:g} 0)\n"
        + bit_sources("sc", "sc", start_code, "_a") +
        "ain [cmp sc5_a sc4_a sc3_a sc2_a sc1_a sc0_a cal_en rst_n_a clk_a]\n"
        "+ [cmp_l sc5 sc4 sc3 sc2 sc1 sc0 cal_en_l rst_n clk] to_digital\n"
        ".model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p\n"
        "alogic [cmp_l sc5 sc4 sc3 sc2 sc1 sc0 cal_en_l rst_n clk]\n"
        f"+ [{digital_out}] search\n"
        f".model search d_cosim simulation=\"{LIBRARY}\" delay=100p\n"
        f"aout [{digital_out}]\n"
        f"+ [{PINS}] to_analog\n"
        ".model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=30p t_fall=30p input_load=1f\n"
        "xdone done_a done_d vdd 0 sg13g2_buf_2\n"
    )
