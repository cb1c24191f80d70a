"""Decks of the whole analog circuit for the command benches: DC trim codes and probe transients."""

import concurrent.futures
import math

from . import design, spice, trim

STDCELL = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def setting_levels(setting):
    """Pin levels (0 or 1) of a (range, code) setting, trim0 to trim4 and range0 to range1."""
    range_code, code = setting
    trim.tap_of(range_code, code)
    levels = {f"trim{bit}": (code >> bit) & 1 for bit in range(5)}
    levels.update({f"range{bit}": (range_code >> bit) & 1 for bit in range(2)})
    return levels


PINS = [f"trim{bit}" for bit in range(5)] + [f"range{bit}" for bit in range(2)]


def stimulus(vdd, setting, ramp=None):
    """Supply, bench current, reference and static pins, each through a real source impedance,
    and the counter's input buffer as the load of probe_clk. With a ramp time the supply, the
    bench current and the pins rise from zero together."""
    def level(value, unit=""):
        return f"pwl(0 0 {ramp:.4g} {value}{unit})" if ramp else f"{value}{unit}"
    lines = [f"vdda vdda 0 {level(vdd)}",
             # bench current with its source's output resistance and the pin's wiring
             f"ibias vdda ibias {level(1, 'u')}", "ribias vdda ibias 1g", "cibias ibias 0 50f",
             f"vrefsrc vref_src 0 {design.VREF}",
             "rref vref_src vref 10k"]
    for pin, bit in setting_levels(setting).items():
        lines += [f"v{pin} {pin}_src 0 {level(bit * vdd)}", f"r{pin} {pin}_src {pin} 1k"]
    lines += [f"xdut vdda 0 ibias vref {' '.join(PINS)} probe_clk vprobe cacrel_analog",
              "xload clk_b probe_clk vdda 0 sg13g2_inv_1"]
    return lines


# KLU takes half the time of the default solver in the operating points of the extracted ldo_pass
# and an eighth less in its transients, with the same results to 1e-5 (no .noise runs here). The
# whole circuit's sweep of held-ring operating points keeps the default solver: with KLU one
# setting at slow_cold fell back to a transient operating point and a wrong vprobe.
SOLVER = ".option klu"


def body(temp, vdd, setting, control, extra=(), solver=SOLVER):
    return "\n".join([*spice.circuit_lines(), f'.include "{STDCELL}"', f".temp {temp}", solver,
                      *stimulus(vdd, setting), *extra, ".control", "set num_threads=1", *control, ".endc"])


# Every held-ring operating point of a sweep starts from scratch (each goes through gmin
# stepping), so a sweep is split into DC_JOBS decks of neighbouring settings that run side by
# side, each ngspice on one thread, with the same values (four decks of 32 gave all 128 to the
# printed digit). A sweep of 128 settings took 8 to 10 minutes as one deck in CI, where the ldo
# configuration's planted fault runs it at three corners one after the other. Four decks a
# sweep put 16 threads on the 8 cores of CI beside the cacrel configuration, so two it is.
DC_JOBS = 2


def chunks(items, count):
    """items in at most count runs of neighbours, as equal as can be, in their order."""
    items = list(items)
    count = max(1, min(count, len(items)))
    size, extra = divmod(len(items), count)
    out, start = [], 0
    for index in range(count):
        end = start + size + (1 if index < extra else 0)
        out.append(items[start:end])
        start = end
    return out


def dc_points(name, temp, vdd, settings, nodes, jobs=DC_JOBS):
    """Voltages of nodes at each (range, code) setting with the ring held at its DC point, as
    {setting: {node: volts}}, from up to jobs decks run side by side (name_1, name_2, ...; one
    deck keeps name). A node inside the analog top is named by its path, such as xdut.fb."""
    def label(node, r, c):
        return f"{node.replace('.', '_')}_r{r}c{c}"

    def run(deck, part):
        control = []
        for setting in part:
            control += [f"alter v{pin} dc={level * vdd}" for pin, level in setting_levels(setting).items()]
            control.append("op")
            control += [f'echo "{label(node, *setting)} = $&v({node})"' for node in nodes]
        log = spice.run(deck, body(temp, vdd, part[0], control, solver=""))
        spice.operating_points_converged(log, deck)
        found = spice.measures(log)
        try:
            return {(r, c): {node: found[label(node, r, c).lower()] for node in nodes} for r, c in part}
        except KeyError as missing:
            raise spice.SimulationError(f"{deck}: no DC value for {missing}") from None

    parts = chunks(settings, jobs)
    decks = [name] if len(parts) == 1 else [f"{name}_{index + 1}" for index in range(len(parts))]
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(parts)) as pool:
        runs = [pool.submit(run, deck, part) for deck, part in zip(decks, parts)]
        values = {}
        for future in runs:
            values.update(future.result())
    return values


def dc_vprobe(name, temp, vdd, settings=None):
    """vprobe of each (range, code) setting with the ring held at its DC point, in one run."""
    settings = trim.all_settings() if settings is None else list(settings)
    return {setting: values["vprobe"] for setting, values in dc_points(name, temp, vdd, settings, ["vprobe"]).items()}


def start_point(name, temp, vdd, setting, excess=0.0):
    """DC values of the kick node, the pass gate and vprobe, found in their own run, as
    {"node_dc", "gate_dc", "vprobe_dc"}. With excess (A), the running ring's current above its
    DC-point current, a bench sink draws it from vprobe in that run."""
    node = design.KICK_NODE
    extra = [f"iring vprobe 0 dc {excess:.6g}"] if excess else []
    control = ["op", f'echo "node_dc = $&v({node})"', 'echo "gate_dc = $&v(xdut.gate)"', 'echo "vprobe_dc = $&v(vprobe)"']
    found = spice.measures(spice.run(name, body(temp, vdd, setting, control, extra)))
    if any(key not in found for key in ("node_dc", "gate_dc", "vprobe_dc")):
        raise spice.SimulationError(f"{name}: the operating point gave no {node}, gate or vprobe")
    return {key: found[key] for key in ("node_dc", "gate_dc", "vprobe_dc")}


def kick_line(point, excess=0.0):
    """The .ic line that starts the ring from a start point with the kick added on one ring node.
    With excess the pass gate and vprobe start where the running ring holds them; the held ring
    alone would leave the loop to re-settle through its slow mirror pole for tens of
    microseconds, longer than a hot ring's run."""
    line = f".ic v({design.KICK_NODE})={point['node_dc'] + design.KICK_V:.6f}"
    if excess:
        line += f" v(xdut.gate)={point['gate_dc']:.6f} v(vprobe)={point['vprobe_dc']:.6f}"
    return line


def kick(name, temp, vdd, setting, excess=0.0):
    """The .ic line of a ring started from its DC point (see start_point and kick_line)."""
    return kick_line(start_point(name, temp, vdd, setting, excess), excess)


def running_start(name, temp, vdd, setting, excess, snapshot):
    """The .ic line that starts the whole circuit in the ring's limit cycle: the probe and shifter
    nodes at a snapshot of a probe-alone ring ({node: volts}, named as in this deck), and the pass
    gate and vprobe where the regulator holds them at the running ring's mean current (an
    operating point with the ring held and a bench sink drawing excess, its extra current)."""
    control = ["op", 'echo "gate_dc = $&v(xdut.gate)"', 'echo "vprobe_dc = $&v(vprobe)"']
    found = spice.measures(spice.run(name, body(temp, vdd, setting, control, [f"iring vprobe 0 dc {excess:.6g}"])))
    if any(key not in found for key in ("gate_dc", "vprobe_dc")):
        raise spice.SimulationError(f"{name}: the operating point gave no gate or vprobe")
    if not snapshot:
        raise spice.SimulationError(f"{name}: no ring snapshot to start from")
    held = {**snapshot, "xdut.gate": found["gate_dc"], "vprobe": found["vprobe_dc"]}
    return ".ic " + " ".join(f"v({node})={volts:.6f}" for node, volts in held.items())


def transient(name, temp, vdd, setting, stop, cycles_hint, nodes=("probe_clk", "i(vdda)"), excess=0.0, snapshot=None):
    """Start the ring from its DC point with a kick on one ring node (and the regulator at the
    running ring's load, see kick), or with a snapshot in its limit cycle (see running_start),
    run to stop, and write the waveforms of nodes to name.txt, whose path is returned."""
    if snapshot is None:
        start = kick(name + "_op", temp, vdd, setting, excess)
    else:
        start = running_start(name + "_op", temp, vdd, setting, excess, snapshot)
    step = stop / max(2000, 200 * cycles_hint)
    control = [f"tran {step:.4g} {stop:.4g}", f"wrdata {name}.txt {' '.join(nodes)}"]
    spice.run(name, body(temp, vdd, setting, control, [start]))
    return spice.work_folder() / f"{name}.txt"


# The run stops on limits SETTLE_MARGIN of the band tighter than those that bench_startup then
# judges on the written waveform, so the two never part over the last digits of wrdata or a
# sample at a window's edge.
SETTLE_MARGIN = 0.02


def settle_checks():
    """Times at which a start-up run is judged (s): every SETTLE_CHECK_S from the ramp's end plus
    two holds, and the run's end. Each is rounded to six digits, as the deck writes it."""
    first = design.RAMP_S + 2 * design.SETTLE_HOLD_S
    count = int(round((design.STARTUP_STOP_S - first) / design.SETTLE_CHECK_S))
    checks = [float(f"{first + k * design.SETTLE_CHECK_S:.6g}") for k in range(count + 1)]
    checks = [check for check in checks if check < design.STARTUP_STOP_S]
    return [*checks, design.STARTUP_STOP_S]


def settle_control(final):
    """ngspice lines that run the start-up transient check by check and leave it at the first
    check where vprobe holds in the band around final (measure.settle_hold, less SETTLE_MARGIN).
    Each check pauses the run with a stop on time and resumes it; the last one runs on to the end."""
    checks = settle_checks()[:-1]
    hold = design.SETTLE_HOLD_S
    limit = design.SETTLE_BAND * abs(final)
    margin = SETTLE_MARGIN * limit
    floor = design.SETTLE_FLOOR * limit
    vectors = {"settle_at": checks, "settle_mid": [c - hold for c in checks],
               "settle_from": [c - 2 * hold for c in checks]}
    return ["save vprobe",
            f"stop when time > {checks[0]:.6g}",
            f"tran 20n {design.STARTUP_STOP_S:.6g} 0 50n",
            *[f"compose {name} values {' '.join(f'{value:.6g}' for value in values)}"
              for name, values in vectors.items()],
            "let settle_k = 0",
            f"repeat {len(checks)}",
            "let settle_t = settle_at[settle_k]",
            "let settle_m = settle_mid[settle_k]",
            "let settle_f = settle_from[settle_k]",
            "meas tran settle_low min v(vprobe) from=$&settle_m to=$&settle_t",
            "meas tran settle_high max v(vprobe) from=$&settle_m to=$&settle_t",
            "meas tran settle_recent avg v(vprobe) from=$&settle_m to=$&settle_t",
            "meas tran settle_before avg v(vprobe) from=$&settle_f to=$&settle_m",
            f"let settle_now = settle_recent - {final:.9g}",
            f"let settle_then = settle_before - {final:.9g}",
            f"let settle_near = abs(settle_now) le {floor - margin:.6g}",
            f"let settle_shrinking = (settle_now * settle_then gt 0) * (abs(settle_now) le abs(settle_then) - {margin:.6g})",
            f"let settle_held = (settle_high le {final + limit - margin:.9g}) * (settle_low ge {final - limit + margin:.9g})"
            " * (settle_near + settle_shrinking gt 0)",
            "if settle_held",
            "break",
            "end",
            "let settle_k = settle_k + 1",
            # delete all also drops the save, which no longer matters once the run has started
            "delete all",
            f"if settle_k < {len(checks)}",
            "let settle_t = settle_at[settle_k]",
            "stop when time > $&settle_t",
            "end",
            "resume",
            "end"]


def startup(name, temp, vdd, setting, final=None):
    """vprobe after a ramp of the supply, the bench current and the pins from zero, written to
    name.txt, whose path is returned. With final (V), the run ends at the first check where vprobe
    holds in the band around it (settle_control), otherwise at STARTUP_STOP_S."""
    if final is None:
        control = ["save vprobe", f"tran 20n {design.STARTUP_STOP_S:.6g} 0 50n"]
    else:
        control = settle_control(final)
    lines = [*spice.circuit_lines(), f'.include "{STDCELL}"', f".temp {temp}",
             *stimulus(vdd, setting, ramp=design.RAMP_S),
             # a finer charge tolerance than the default 1e-14 keeps ngspice from stalling on the bias
             # diode once the ring runs; 1e-15 is enough and takes 40 % fewer steps than 1e-16.
             # KLU factors the matrix of the extracted regulator faster than Sparse 1.3. A looser
             # reltol (5e-4) or trtol (20) stalls on ibias at typical.
             ".options chgtol=1e-15 abstol=1e-14 klu",
             ".control", "set num_threads=1", *control, f"wrdata {name}.txt vprobe", ".endc"]
    spice.run(name, "\n".join(lines))
    return spice.work_folder() / f"{name}.txt"


# cacrel_logic's d_cosim ports. Inputs and outputs each go in the module's port order, and every
# vector MSB first.
REGISTER_PINS = ["reg_we", *(f"reg_addr{bit}" for bit in reversed(range(5))),
                 *(f"reg_wdata{bit}" for bit in reversed(range(16)))]
LOGIC_WORDS = {"rdata": 16, "n": 13, "d": 12, "code": 8}
LOGIC_OUTPUTS = [f"{word}{bit}" for word, width in LOGIC_WORDS.items() for bit in reversed(range(width))]
LOGIC_OUTPUTS += ["valid", "error"]

N30_ADDRESS = 16
D30_ADDRESS = 17

# rst_n is released at RESET_CYCLES reference periods. The logic ignores the register port for
# the next two reference edges, so the first write is taken one edge later still, at
# FIRST_WRITE_EDGE. Register inputs change REGISTER_DELAY after a reference edge, as a system's
# flip-flops would drive them.
RESET_CYCLES = 3
FIRST_WRITE_EDGE = RESET_CYCLES + 3
REGISTER_DELAY = 10e-9

# valid or error follows the end of a window by this many reference cycles
CONVERSION_CYCLES = 41
# a counted run goes on this long after its window, for the conversion and its reading
CONVERSION_TAIL = (CONVERSION_CYCLES + 4) / design.F_REF


def reference_edge(cycle, f_ref=design.F_REF):
    """Time of reference edge number cycle (from 0), where the bench reference crosses its mid level rising."""
    return (cycle + 0.5) / f_ref + 0.5e-9


def register_steps(writes, reads, first_edge=FIRST_WRITE_EDGE, f_ref=design.F_REF):
    """The register port's levels over time and its read times. Each (address, value) of writes
    is taken at one reference edge from first_edge on; then each address of reads is held for one
    cycle and read just before the next edge. Returns [(time, {pin: 0 or 1})], every pin of
    REGISTER_PINS at 0 from time 0, and the read time of each address of reads."""
    for address, value in writes:
        if not (isinstance(address, int) and 0 <= address < 32 and isinstance(value, int) and 0 <= value < 1 << 16):
            raise ValueError(f"no register write of {value!r} at address {address!r}")
    for address in reads:
        if not (isinstance(address, int) and 0 <= address < 32):
            raise ValueError(f"no register read at address {address!r}")
    if first_edge < 1:
        raise ValueError("the first write must follow a reference edge")

    def levels(enable, address, value):
        bits = [enable, *((address >> bit) & 1 for bit in reversed(range(5))),
                *((value >> bit) & 1 for bit in reversed(range(16)))]
        return dict(zip(REGISTER_PINS, bits))

    steps = [(0.0, levels(0, 0, 0))]
    edge = first_edge - 1
    for address, value in writes:
        steps.append((reference_edge(edge, f_ref) + REGISTER_DELAY, levels(1, address, value)))
        edge += 1
    read_times = []
    for address in reads:
        steps.append((reference_edge(edge, f_ref) + REGISTER_DELAY, levels(0, address, 0)))
        edge += 1
        read_times.append(reference_edge(edge, f_ref) - REGISTER_DELAY)
    if not reads:
        steps.append((reference_edge(edge, f_ref) + REGISTER_DELAY, levels(0, 0, 0)))
    return steps, read_times


def register_sources(vdd, steps):
    """PWL sources of 1 ns edges for the register pins that steps ever sets, and the digital node
    that drives each pin: its bridge output, or d_low for a pin that stays at 0. Returns (lines,
    the pins with a source, {pin: digital node})."""
    lines, driven, nodes = [], [], {}
    for pin in REGISTER_PINS:
        levels = [step[pin] for _, step in steps]
        if not any(levels):
            nodes[pin] = "d_low"
            continue
        points = [f"0 {levels[0] * vdd:.4g}"]
        for (time, _), before, after in zip(steps[1:], levels, levels[1:]):
            if after != before:
                points += [f"{time:.6g} {before * vdd:.4g}", f"{time + 1e-9:.6g} {after * vdd:.4g}"]
        lines.append(f"v{pin} {pin} 0 pwl({' '.join(points)})")
        driven.append(pin)
        nodes[pin] = f"d_{pin}"
    return lines, driven, nodes


def logic_image():
    """cacrel_logic's Icarus image, linked into the run folder under a lower-case name, because
    ngspice lowers the case of the whole sim_args path. Returns the name to give d_cosim."""
    image = spice.ROOT / "build" / "cacrel_logic.vvp"
    if not image.is_file():
        raise spice.SimulationError(f"{image} is missing: build it with make rtl")
    link = spice.work_folder() / image.name
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(image)
    return link.name


def logic_lines(vdd, t_start, steps, dmax=design.DMAX, reference_pin=False):
    """cacrel_logic in d_cosim (Icarus) on probe_clk, calibrate low, with a 10 MHz reference of
    1 ns edges, reset released at RESET_CYCLES periods, one start pulse at t_start, and its
    register port driven through the input bridge as steps set it (see register_steps). With
    reference_pin the reference reaches the logic through 1 kOhm and 10 fF, as rst_n and start do."""
    period = 1 / design.F_REF
    release = RESET_CYCLES * period
    dmax_bits = [(dmax >> bit) & 1 for bit in reversed(range(12))]
    pulse = f"pulse(0 {vdd} {period / 2:.4g} 1n 1n {period / 2 - 1e-9:.4g} {period:.4g})"
    # The logic's input bridge is ideal, so the reference needs no pin of its own. Through a
    # 1 kOhm, 10 fF pin each reference edge took three times the time points, which at a 20 ns
    # step was a fifth to a third of a counted run's time.
    if reference_pin:
        lines = [f"vref_clk ref_clk_src 0 {pulse}", "rref_clk ref_clk_src ref_clk 1k", "cref_clk ref_clk 0 10f"]
    else:
        lines = [f"vref_clk ref_clk 0 {pulse}"]
    # The register port comes from PWL sources on the input bridge, not from a d_source: an event
    # of a d_source inside an analog step that ngspice then rejects would take Icarus back in time.
    register_lines, driven, register_nodes = register_sources(vdd, steps)
    inputs = ["rst_n", "ref_clk", "probe_clk", "start", "high", *driven]
    # rst_n starts high: the logic's reset acts on a falling edge, which a low start never gives
    lines += [f"vrst rst_src 0 pwl(0 {vdd} {period:.4g} {vdd} {period + 1e-9:.4g} 0 {release:.4g} 0 {release + 1e-9:.4g} {vdd})",
              "rrst rst_src rst_n 1k", "crst rst_n 0 10f",
              f"vstart start_src 0 pwl(0 0 {t_start:.6g} 0 {t_start + 1e-9:.6g} {vdd} {t_start + period:.6g} {vdd} {t_start + period + 1e-9:.6g} 0)",
              "rstart start_src start 1k", "cstart start 0 10f",
              f"vhigh high 0 {vdd}",
              *register_lines,
              "ain [" + " ".join(inputs) + "] [" + " ".join(f"d_{node}" for node in inputs) + "] bridge_in",
              f".model bridge_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p",
              "alow d_high d_low inverter",
              ".model inverter d_inverter rise_delay=10p fall_delay=10p",
              "alogic [d_rst_n d_ref_clk d_probe_clk d_start d_low " + " ".join("d_high" if bit else "d_low" for bit in dmax_bits),
              "+ " + " ".join(register_nodes[pin] for pin in REGISTER_PINS) + "]",
              "+ [" + " ".join(f"d{name}" for name in LOGIC_OUTPUTS) + "] logic_model",
              f'.model logic_model d_cosim simulation="ivlng" sim_args=["{logic_image()}"] delay=10p',
              "aout [" + " ".join(f"d{name}" for name in LOGIC_OUTPUTS) + "] [" + " ".join(LOGIC_OUTPUTS) + "] bridge_out",
              f".model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=1n t_fall=1n"]
    return lines


def logic_control(vdd, t_start, stop, read_times):
    """ngspice lines, after the transient, that read cacrel_logic's outputs: N, D and the code a
    reference period before stop, the largest valid and error levels from t_start on, reg_rdata
    at each read time (read0, read1, ...), the window's end, where D rises to its value, and the
    first valid edge when valid pulsed."""
    words = {word: " + ".join(f"{2 ** bit}*v({word}{bit})" for bit in range(width)) for word, width in LOGIC_WORDS.items()}
    t_read = stop - 1 / design.F_REF
    lines = [f"let {word}_word = ({sum_text}) / {vdd}" for word, sum_text in words.items()]
    lines += [f"meas tran n_count find n_word at={t_read:.6g}",
              f"meas tran d_count find d_word at={t_read:.6g}",
              f"meas tran code find code_word at={t_read:.6g}",
              f"meas tran valid_high max v(valid) from={t_start:.6g} to={stop:.6g}",
              f"meas tran error_high max v(error) from={t_start:.6g} to={stop:.6g}"]
    lines += [f"meas tran read{k} find rdata_word at={time:.6g}" for k, time in enumerate(read_times)]
    # the D bits rise together, so D crosses half its value in the middle of their edges
    lines += ["if d_count > 0.5", "let d_half = d_count / 2",
              f"meas tran t_done when d_word=$&d_half rise=1 td={t_start:.6g}", "end",
              f"if valid_high > {vdd / 2}", f"meas tran t_valid when v(valid)={vdd / 2} rise=1 td={t_start:.6g}", "end"]
    return lines


def logic_outputs(found, vdd, reads=0):
    """cacrel_logic's outputs from the measures of logic_control: n_count, d_count, code and the
    reads (a list) as integers, valid (valid pulsed and error did not), valid_high and error_high
    as levels, and t_done and t_valid where they were found. A missing measure, or a word that is
    not a whole number, which an unknown bit gives, raises SimulationError."""
    names = ["n_count", "d_count", "code", *(f"read{k}" for k in range(reads))]
    missing = [name for name in [*names, "valid_high", "error_high"] if name not in found]
    if missing:
        raise spice.SimulationError(f"the logic gave no {', '.join(missing)}")
    outputs = {}
    for name in names:
        value = found[name]
        if abs(value - round(value)) > 1e-3:
            raise spice.SimulationError(f"the logic's {name} reads {value:.6g}, not a whole number")
        outputs[name] = int(round(value))
    outputs["reads"] = [outputs.pop(f"read{k}") for k in range(reads)]
    high = vdd / 2
    outputs["valid_high"], outputs["error_high"] = found["valid_high"], found["error_high"]
    outputs["valid"] = found["valid_high"] > high and found["error_high"] < high
    for name in ("t_done", "t_valid"):
        if name in found:
            outputs[name] = found[name]
    return outputs


def reference_edges(start, stop, f_ref=design.F_REF):
    """Times at which the logic's reference crosses its mid level rising, from start to stop."""
    period = 1 / f_ref
    first = math.ceil((start - period / 2 - 0.5e-9) / period)
    last = math.floor((stop - period / 2 - 0.5e-9) / period)
    return [reference_edge(cycle, f_ref) for cycle in range(max(first, 0), last + 1)]


# progress reports of a counted run, which takes minutes
COUNTED_MARKS = 10


def counted(name, temp, vdd, setting, t_start, stop, step, calibration, excess=0.0, reference_pin=False,
            nodes=("probe_clk",)):
    """Run the whole circuit with cacrel_logic from its DC point, with step as the largest time
    step. N30 and D30 of calibration are written through the register port and read back; the
    run's end, stop, must leave the conversion its CONVERSION_TAIL after the window. Returns
    logic_outputs with n30_read and d30_read, the kick node's DC value and the waveform file of
    nodes. With excess the regulator starts at the running ring's load (see kick_line);
    reference_pin is logic_lines'. The run reports its progress on stderr."""
    point = start_point(name + "_op", temp, vdd, setting, excess)
    writes = [(N30_ADDRESS, calibration.n_count), (D30_ADDRESS, calibration.d_count)]
    steps, read_times = register_steps(writes, [N30_ADDRESS, D30_ADDRESS])
    control = ["save " + " ".join(nodes) + " " + " ".join(LOGIC_OUTPUTS),
               *spice.progress_stops(stop, COUNTED_MARKS),
               f"tran {step:.4g} {stop:.6g}",
               *spice.progress_lines(stop, COUNTED_MARKS),
               *logic_control(vdd, t_start, stop, read_times),
               f"wrdata {name}.txt {' '.join(nodes)}"]
    extra = [kick_line(point, excess), *logic_lines(vdd, t_start, steps, reference_pin=reference_pin)]
    found = spice.measures(spice.run(name, body(temp, vdd, setting, control, extra), progress=True))
    outputs = logic_outputs(found, vdd, reads=2)
    if "t_done" not in outputs:
        raise spice.SimulationError(f"{name}: the logic ended no window")
    outputs["n30_read"], outputs["d30_read"] = outputs.pop("reads")
    outputs["node_dc"] = point["node_dc"]
    return outputs, spice.work_folder() / f"{name}.txt"


def top_lines(loop_cut, without=()):
    """The body of cells/cacrel_analog.sp as top-level lines, vssa on ground, with the OTA's
    input on its own node ota_in instead of fb when loop_cut is set, for LOOP_BENCH to join the
    two. Elements on the nodes named in without are left out."""
    text = (spice.ROOT / "cells" / "cacrel_analog.sp").read_text()
    body = text[text.lower().index(".subckt"):text.lower().index(".ends")].splitlines()[1:]
    lines = []
    for line in body:
        tokens = ["0" if token == "vssa" else token for token in line.split()]
        if not tokens or tokens[0].startswith("*") or set(tokens[1:]) & set(without):
            continue
        if loop_cut and tokens[0].lower() == "xota":
            if tokens[3] != "fb":
                raise spice.SimulationError("the OTA's non-inverting input in cacrel_analog is not fb")
            tokens[3] = "ota_in"
        lines.append(" ".join(tokens))
    return lines


# bench elements of the loop gain and the output-capacitance probe. vinject joins fb to the
# OTA's input, so the input pair loads the ladder tap as it does in the circuit and the DC point
# is the circuit's own. It injects the test voltage, and when iinject injects the test current
# at fb, it carries the part that enters the OTA's input. iout drives vprobe.
LOOP_BENCH = ["vinject fb ota_in dc 0 ac 1", "iinject 0 fb dc 0 ac 0", "iout 0 vprobe dc 0 ac 0"]

# Loop gain by double injection at fb (R. D. Middlebrook, "Measurement of loop gain in feedback
# systems"). With the voltage injected, Tv = -v(fb)/v(ota_in). With a unit current injected at
# fb, of which ix enters the OTA's input, Ti = (1 - ix) / ix. T = (Tv Ti - 1) / (Tv + Ti + 2) is
# written without dividing by ix, which is 0 for an input that draws nothing. We also take the
# OTA's own gain to gate, the feedback factor fb/vprobe, the gate level against the OTA's output
# ceiling (tail less 4 UT) and the capacitance at vprobe. The plots are op1, then ac1 to ac4.
LOOP_CONTROL = ["op",
                "let ceiling = v(ota_tail) - 4*v(ut)",
                "let beta = v(fb)/v(vprobe)",
                'echo "gate_v = $&v(gate)"', 'echo "ceiling_v = $&ceiling"', 'echo "vprobe_v = $&v(vprobe)"',
                'echo "beta_value = $&beta"',
                "ac dec 40 1 1e9",
                "let tv = -v(fb)/v(ota_in)",
                "let ota_db = db(v(gate)/v(ota_in))",
                "meas ac ota_gain_db find ota_db at=1",
                "alter @vinject[acmag] = 0", "alter @iinject[acmag] = 1",
                "ac dec 40 1 1e9",
                "let ix = i(vinject)",
                "let loop = (ac1.tv*(1 - ix) - ix)/(ac1.tv*ix + 1 + ix)",
                "let loop_db = db(loop)", "let loop_phase = 180/pi*cph(loop)",
                "meas ac dc_gain_db find loop_db at=1",
                "meas ac ugf_hz when loop_db=0 fall=1",
                "meas ac phase_deg find loop_phase when loop_db=0 fall=1",
                # capacitance at vprobe at the crossover with the OTA's input held, where it sets
                # the output pole. The voltage-injection run (ac3) and the vprobe-drive run (ac4)
                # are added in the proportion that holds ota_in still, which also takes the input
                # pair's load off fb. The ladder's spread capacitance counts only in part.
                "set crossover = $&ugf_hz",
                "alter @iinject[acmag] = 0", "alter @vinject[acmag] = 1", "ac lin 1 $crossover $crossover",
                "alter @vinject[acmag] = 0", "alter @iout[acmag] = 1", "ac lin 1 $crossover $crossover",
                "let held = v(vprobe) - v(ota_in)*ac3.v(vprobe)/ac3.v(ota_in)",
                "let admittance = 1/held", "let cap_out = imag(admittance)/(2*pi*$crossover)",
                'echo "cout_f = $&cap_out"']


def loop_gain(name, temp, vdd, setting, ring_excess=0.0):
    """Regulator loop gain with the probe and shifter attached, by double injection at fb
    (LOOP_CONTROL), the loop closed at DC and in every run.

    A ring held at its DC point draws less than it does running, so ring_excess (A), the running
    ring's average current less its DC-point current, is drawn from vprobe by a bench sink, and
    the pass device and the gate sit where they do with the ring running."""
    lines = [*spice.circuit_lines(top=False), f'.include "{STDCELL}"', f".temp {temp}",
             *[line for line in stimulus(vdd, setting) if not line.startswith("xdut")],
             *top_lines(loop_cut=True), f"iring vprobe 0 dc {ring_excess:.6g}",
             *LOOP_BENCH, "btemp ut 0 v=8.617e-5*(temper+273.15)",
             ".control", "set num_threads=1", *LOOP_CONTROL, ".endc"]
    return loop_figures(spice.measures(spice.run(name, "\n".join(lines))), name)


def loop_figures(found, name="loop"):
    """Phase margin and gate-window margin from the measures of LOOP_CONTROL."""
    missing = [key for key in ("gate_v", "ceiling_v", "beta_value", "dc_gain_db", "ota_gain_db", "ugf_hz", "phase_deg",
                               "cout_f") if key not in found]
    if missing:
        raise spice.SimulationError(f"{name}: no {', '.join(missing)}")
    found = dict(found)
    found["pm_deg"] = 180 + found["phase_deg"]
    found["gate_margin_v"] = min(found["gate_v"] - design.GATE_FLOOR_V, found["ceiling_v"] - found["gate_v"])
    return found
