from dolmen.bench import ROOT, bit_sources

SEQUENCER = ROOT / "build/cosim/frontend_cosim.so"
OUTPUTS = "run cal_en clamp done strobe az preset sel int rst c5 c4 c3 c2 c1 c0 window_end"
PINS = "run_d cal_en clamp done_d dstrobe daz dpreset dsel dint drst c5 c4 c3 c2 c1 c0 window_end"


def logic_block(start_code, clock, reset_end):
    """cal_search with the testbench's own sequencer in d_cosim, which drives CAL_EN itself.

    CAL_EN falls a fixed number of cycles after DONE, or after the sequencer's time-out, and
    RUN rises on that edge. The testbench reads RUN through its buffer (see bench_buffers), and
    window_end rises a fixed number of cycles after RUN to stop the transient. The analog pins
    enter through adc_bridge and leave through dac_bridge into the pins' buffers.
    """
    if not SEQUENCER.exists():
        raise SystemExit(f"{SEQUENCER} is missing: run make cosim")
    digital_out = " ".join(f"q_{name}" for name in OUTPUTS.split())
    return (
        f"vclk clk_a 0 pulse(0 {{vdd}} {clock / 2:g} 30p 30p {clock / 2 - 30e-12:g} {clock:g})\n"
        f"vrst rst_n_a 0 pwl(0 0 {reset_end:g} 0 {reset_end + 30e-12:g} {{vdd}})\n"
        + bit_sources("sc", "sc", start_code, "_a") +
        "ain [cmp sc5_a sc4_a sc3_a sc2_a sc1_a sc0_a rst_n_a clk_a]\n"
        "+ [cmp_l sc5 sc4 sc3 sc2 sc1 sc0 rst_n clk] to_digital\n"
        ".model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p\n"
        "alogic [cmp_l sc5 sc4 sc3 sc2 sc1 sc0 rst_n clk]\n"
        f"+ [{digital_out}] sequencer\n"
        f".model sequencer d_cosim simulation=\"{SEQUENCER}\" delay=100p\n"
        f"aout [{digital_out}]\n"
        f"+ [{PINS}] to_analog\n"
        ".model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=30p t_fall=30p input_load=1f\n"
    )
