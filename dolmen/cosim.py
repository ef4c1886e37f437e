from dolmen.bench import ROOT, bit_sources

LIBRARY = ROOT / "build/cosim/cal_cosim.so"
SEQUENCER = ROOT / "build/cosim/frontend_cosim.so"
OUTPUTS = "done strobe az preset sel int rst c5 c4 c3 c2 c1 c0"
PINS = "done_d dstrobe daz dpreset dsel dint drst c5 c4 c3 c2 c1 c0"
BRIDGES = (
    ".model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p\n"
    ".model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=30p t_fall=30p input_load=1f\n"
)


def _library(path):
    if not path.exists():
        raise SystemExit(f"{path} is missing: run make cosim")
    return path


def _clock_and_reset(clock, reset_end):
    return (
        f"vclk clk_a 0 pulse(0 {{vdd}} {clock / 2:g} 30p 30p {clock / 2 - 30e-12:g} {clock:g})\n"
        f"vrst rst_n_a 0 pwl(0 0 {reset_end:g} 0 {reset_end + 30e-12:g} {{vdd}})\n"
    )


def logic_block(start_code, clock, reset_end, cal_start, cal_end):
    """cal_search in d_cosim: analog pins in through adc_bridge, out through dac_bridge into the pins' buffers."""
    library = _library(LIBRARY)
    digital_out = " ".join(f"q_{name}" for name in OUTPUTS.split())
    return (
        _clock_and_reset(clock, reset_end)
        + f"vcal_en cal_en 0 pwl(0 0 {cal_start:g} 0 {cal_start + 30e-12:g} {{vdd}} "
        f"{cal_end:g} {{vdd}} {cal_end + 30e-12:g} 0)\n"
        + bit_sources("sc", "sc", start_code, "_a") +
        "ain [cmp sc5_a sc4_a sc3_a sc2_a sc1_a sc0_a cal_en rst_n_a clk_a]\n"
        "+ [cmp_l sc5 sc4 sc3 sc2 sc1 sc0 cal_en_l rst_n clk] to_digital\n"
        "alogic [cmp_l sc5 sc4 sc3 sc2 sc1 sc0 cal_en_l rst_n clk]\n"
        f"+ [{digital_out}] search\n"
        f".model search d_cosim simulation=\"{library}\" delay=100p\n"
        f"aout [{digital_out}]\n"
        f"+ [{PINS}] to_analog\n"
        + BRIDGES +
        "xdone done_a done_d vdd 0 sg13g2_buf_2\n"
    )


def sequenced_logic_block(start_code, clock, reset_end):
    """cal_search with the testbench's own sequencer in d_cosim, which drives CAL_EN itself.

    CAL_EN falls a fixed number of cycles after DONE, and run_a rises on that edge
    through a buffer, to gate the LO and the tones. done_a is DONE through a buffer.
    """
    library = _library(SEQUENCER)
    names = "run cal_en " + OUTPUTS
    pins = "run_d cal_en " + PINS
    digital_out = " ".join(f"q_{name}" for name in names.split())
    return (
        _clock_and_reset(clock, reset_end)
        + bit_sources("sc", "sc", start_code, "_a") +
        "ain [cmp sc5_a sc4_a sc3_a sc2_a sc1_a sc0_a rst_n_a clk_a]\n"
        "+ [cmp_l sc5 sc4 sc3 sc2 sc1 sc0 rst_n clk] to_digital\n"
        "alogic [cmp_l sc5 sc4 sc3 sc2 sc1 sc0 rst_n clk]\n"
        f"+ [{digital_out}] sequencer\n"
        f".model sequencer d_cosim simulation=\"{library}\" delay=100p\n"
        f"aout [{digital_out}]\n"
        f"+ [{pins}] to_analog\n"
        + BRIDGES +
        "xdone done_a done_d vdd 0 sg13g2_buf_2\n"
        "xrun run_a run_d vdd 0 sg13g2_buf_2\n"
    )
