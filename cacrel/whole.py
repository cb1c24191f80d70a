"""Decks of the whole analog circuit for the command benches: DC trim codes and probe transients."""

from . import design, spice

STDCELL = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def code_bits(code):
    if not 0 <= code < 32:
        raise ValueError(f"trim code {code} is outside 0 to 31")
    return [(code >> bit) & 1 for bit in range(5)]


def stimulus(vdd, code):
    """Supply, bench current, reference and trim pins, each through a real source impedance,
    and the counter's input buffer as the load of probe_clk."""
    lines = [f"vdda vdda 0 {vdd}",
             # bench current with its source's output resistance and the pin's wiring
             "ibias vdda ibias 1u", "ribias vdda ibias 1g", "cibias ibias 0 50f",
             f"vrefsrc vref_src 0 {design.VREF}",
             "rref vref_src vref 10k"]
    for bit, level in enumerate(code_bits(code)):
        lines += [f"vtrim{bit} trim{bit}_src 0 {level * vdd}", f"rtrim{bit} trim{bit}_src trim{bit} 1k"]
    lines += ["xdut vdda 0 ibias vref trim0 trim1 trim2 trim3 trim4 probe_clk vprobe cacrel_analog",
              "xload clk_b probe_clk vdda 0 sg13g2_inv_1"]
    return lines


def body(temp, vdd, code, control, extra=()):
    return "\n".join([*spice.circuit_lines(), f'.include "{STDCELL}"', f".temp {temp}",
                      *stimulus(vdd, code), *extra, ".control", "set num_threads=1", *control, ".endc"])


def dc_vprobe(name, temp, vdd, codes=range(32)):
    """vprobe of each trim code with the ring held at its DC point, in one run."""
    control = []
    for code in codes:
        control += [f"alterparam trimcode={code}", "reset", "op", f'echo "vprobe_code{code} = $&v(vprobe)"']
    lines = [*spice.circuit_lines(), f'.include "{STDCELL}"', f".temp {temp}", ".param trimcode=0",
             *[line for line in stimulus(vdd, 0) if not line.startswith("vtrim")],
             *[f"vtrim{bit} trim{bit}_src 0 {{{vdd}*floor(trimcode/{2 ** bit})-{2 * vdd}*floor(trimcode/{2 ** (bit + 1)})}}"
               for bit in range(5)],
             ".control", "set num_threads=1", *control, ".endc"]
    found = spice.measures(spice.run(name, "\n".join(lines)))
    try:
        return {code: found[f"vprobe_code{code}"] for code in codes}
    except KeyError as missing:
        raise spice.SimulationError(f"{name}: no DC vprobe for {missing}") from None


def kick(name, temp, vdd, code):
    """The .ic line that starts the ring from its DC point, found in its own run, with the kick
    added on one ring node."""
    node = design.KICK_NODE
    text = spice.run(name, body(temp, vdd, code, ["op", f'echo "node_dc = $&v({node})"']))
    found = spice.measures(text)
    if "node_dc" not in found:
        raise spice.SimulationError(f"{name}: the operating point gave no {node}")
    return f".ic v({node})={found['node_dc'] + design.KICK_V:.6f}"


def transient(name, temp, vdd, code, stop, cycles_hint, nodes=("probe_clk", "i(vdda)")):
    """Start the ring from its DC point with a kick on one ring node, run to stop, and write
    the waveforms of nodes to name.txt, whose path is returned."""
    start = kick(name + "_op", temp, vdd, code)
    step = stop / max(2000, 200 * cycles_hint)
    control = [f"tran {step:.4g} {stop:.4g}", f"wrdata {name}.txt {' '.join(nodes)}"]
    spice.run(name, body(temp, vdd, code, control, [start]))
    return spice.work_folder() / f"{name}.txt"


COUNTER_BITS = {"n": 13, "d": 12}


def counter_image():
    """The counter's Icarus image, linked into the run folder under a lower-case name, because
    ngspice lowers the case of the whole sim_args path. Returns the name to give d_cosim."""
    image = spice.ROOT / "build" / "counter.vvp"
    if not image.is_file():
        raise spice.SimulationError(f"{image} is missing: build it with make rtl")
    link = spice.work_folder() / "counter.vvp"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(image)
    return link.name


def counter_lines(vdd, t_start, dmax=design.DMAX):
    """The counter in d_cosim (Icarus) on probe_clk, with a 10 MHz reference through 1 kOhm
    and 1 ns edges, reset released early and one start pulse at t_start."""
    period = 1 / design.F_REF
    dmax_bits = [(dmax >> bit) & 1 for bit in reversed(range(12))]
    outputs = [f"{word}{bit}" for word, width in COUNTER_BITS.items() for bit in reversed(range(width))]
    lines = [f"vref_clk ref_clk_src 0 pulse(0 {vdd} {period / 2:.4g} 1n 1n {period / 2 - 1e-9:.4g} {period:.4g})",
             "rref_clk ref_clk_src ref_clk 1k", "cref_clk ref_clk 0 10f",
             # rst_n starts high: the counter's reset acts on a falling edge, which a low start never gives
             f"vrst rst_src 0 pwl(0 {vdd} {period:.4g} {vdd} {period + 1e-9:.4g} 0 {3 * period:.4g} 0 {3 * period + 1e-9:.4g} {vdd})",
             "rrst rst_src rst_n 1k", "crst rst_n 0 10f",
             f"vstart start_src 0 pwl(0 0 {t_start:.6g} 0 {t_start + 1e-9:.6g} {vdd} {t_start + period:.6g} {vdd} {t_start + period + 1e-9:.6g} 0)",
             "rstart start_src start 1k", "cstart start 0 10f",
             f"vhigh high 0 {vdd}",
             "ain [rst_n ref_clk probe_clk start high] [d_rst_n d_ref_clk d_probe_clk d_start d_high] bridge_in",
             f".model bridge_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p",
             "alow d_high d_low inverter",
             ".model inverter d_inverter rise_delay=10p fall_delay=10p",
             "acounter [d_rst_n d_ref_clk d_probe_clk d_start " + " ".join("d_high" if bit else "d_low" for bit in dmax_bits) + "]",
             "+ [" + " ".join(f"d{name}" for name in outputs) + " d_done d_few] counter_model",
             f'.model counter_model d_cosim simulation="ivlng" sim_args=["{counter_image()}"] delay=10p',
             "aout [" + " ".join(f"d{name}" for name in outputs) + " d_done d_few] [" + " ".join(outputs) + " done few] bridge_out",
             f".model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=1n t_fall=1n"]
    return lines


def counted(name, temp, vdd, code, t_start, stop):
    """Run the whole circuit with the counter and return N, D, few and the probe_clk waveform file."""
    start = kick(name + "_op", temp, vdd, code)
    step = 2e-9
    words = {word: " + ".join(f"{2 ** bit}*v({word}{bit})" for bit in range(width)) for word, width in COUNTER_BITS.items()}
    t_read = stop - 0.5e-6
    control = ["save probe_clk done few " + " ".join(f"{word}{bit}" for word, width in COUNTER_BITS.items() for bit in range(width)),
               f"tran {step:.3g} {stop:.6g}",
               f"let n_word = ({words['n']}) / {vdd}",
               f"let d_word = ({words['d']}) / {vdd}",
               f"let few_word = v(few) / {vdd}",
               f"meas tran n_count find n_word at={t_read:.6g}",
               f"meas tran d_count find d_word at={t_read:.6g}",
               f"meas tran few_edges find few_word at={t_read:.6g}",
               f"meas tran t_done when v(done)={vdd / 2} rise=1",
               f"wrdata {name}.txt probe_clk"]
    found = spice.measures(spice.run(name, body(temp, vdd, code, control, [start, *counter_lines(vdd, t_start)])))
    missing = [key for key in ("n_count", "d_count", "few_edges", "t_done") if key not in found]
    if missing:
        raise spice.SimulationError(f"{name}: the counter gave no {', '.join(missing)}")
    return found, spice.work_folder() / f"{name}.txt"


def loop_gain(name, temp, vdd, code):
    """Regulator loop gain with the probe and shifter attached, broken at fb by a bench inductor
    with the test signal through a bench capacitor, so the operating point is kept. The deck wires
    the leaf blocks as cacrel_analog does, since the break sits inside it."""
    lines = [*spice.circuit_lines(), f'.include "{STDCELL}"', f".temp {temp}",
             *[line for line in stimulus(vdd, code) if not line.startswith("xdut")],
             "xbias vdda 0 ibias ota_tail cmp_tail gain_tail bias",
             "xota vdda 0 fb_open vref gate ota_tail ota",
             "xpass vdda 0 gate vprobe fb trim0 trim1 trim2 trim3 trim4 ldo_pass",
             "xprobe vprobe 0 ph_a ph_b probe",
             "xshift vdda 0 ph_a ph_b cmp_tail gain_tail probe_clk shifter",
             "xw_gate gate 0 cparasitic c=4f", "xw_fb fb 0 cparasitic c=3f", "xw_vprobe vprobe 0 cparasitic c=15f",
             "xw_pha ph_a 0 cparasitic c=2f", "xw_phb ph_b 0 cparasitic c=2f", "xw_tail ota_tail 0 cparasitic c=2f",
             "xw_clk probe_clk 0 cparasitic c=3f",
             "lbreak fb fb_open 1e6", "cinject inject fb_open 1", "vinject inject 0 dc 0 ac 1",
             "btemp ut 0 v=8.617e-5*(temper+273.15)",
             ".control", "set num_threads=1", "op",
             "let ceiling = v(ota_tail) - 4*v(ut)",
             'echo "gate_v = $&v(gate)"', 'echo "ceiling_v = $&ceiling"', 'echo "vprobe_v = $&v(vprobe)"',
             "ac dec 40 1 1e9",
             "let loop = -v(fb)/v(fb_open)", "let loop_db = db(loop)", "let loop_phase = 180/pi*cph(loop)",
             "meas ac dc_gain_db find loop_db at=1",
             "meas ac ugf_hz when loop_db=0 fall=1",
             "meas ac phase_deg find loop_phase when loop_db=0 fall=1",
             ".endc"]
    found = spice.measures(spice.run(name, "\n".join(lines)))
    missing = [key for key in ("gate_v", "ceiling_v", "dc_gain_db", "ugf_hz", "phase_deg") if key not in found]
    if missing:
        raise spice.SimulationError(f"{name}: no {', '.join(missing)}")
    found["pm_deg"] = 180 + found["phase_deg"]
    found["gate_margin_v"] = min(found["gate_v"] - design.GATE_FLOOR_V, found["ceiling_v"] - found["gate_v"])
    return found
