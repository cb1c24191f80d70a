#!/usr/bin/env python3
"""Write cells/ldo_pass.sp: pass device, Cc, load capacitor, graded rhigh ladder and tap mux.

The ladder has RANGES overlapping windows of CODES taps, each window SHIFT taps
above the one before, so range r and code c select tap SHIFT * r + c. Every tap
step moves vprobe by the same amount. The regulated tap voltage is
fb = vref + fb_offset + fb_slope * (vprobe - vmid), where vmid is the middle of
the whole ladder. fb_offset is the OTA's systematic offset and fb_slope
(dfb/dvprobe) the loop's finite-gain error, both printed by the ladder testbench,
so the grading takes them into account.
"""

import argparse
import sys

CODES = 32
RANGES = 4
SHIFT = 28
TAPS = SHIFT * (RANGES - 1) + CODES

# rhigh as the kit models it: the width shrinks by 0.04 um twice (subcircuit
# and model), and each head adds 80 ohm*um / w.
RHIGH_SHEET = 1360.0
RHIGH_DELTA_W = 0.08e-6
RHIGH_HEAD = 80e-6

TAP_WIDTH_MIN = 5.0e-6
# Each tapped segment's area sets its mismatch (5% over the square root of the
# area in um^2, 0.5% at 100 um^2) and its capacitance at vprobe, which sets the
# regulator's output pole. 100 um^2 leaves a step more than 4 sigma under the
# limit and the phase margin above 50 deg at ss, -20 C, 1.32 V.
MIN_TAP_AREA = 100e-12
END_WIDTH = 1.0e-6
END_PIECE_MAX = 50e-6

MIM_DENSITY = 1.503e-3  # F/m^2, from an AC run of the kit's cap_cmim
# The kit's cap_cmim stops at 30 um a side, so Cc is drawn as equal units in parallel.
CC_UNITS = 16
# Half of Cc goes from the gate to vssa, so the gate starts the supply ramp at half of vdda,
# between the slow die's final gate when hot (0.29 V at 1.08 V) and the fast die's when cold
# (0.73 V at 1.32 V), and the OTA slews it a short way at either end. Both plates' far ends are
# quiet rails, so the loop sees the same Cc.
CC_GROUND_UNITS = 8
# Rz in series with Cc puts a zero near the crossover, which lifts the phase margin at the cold
# corners where the output pole at vprobe sits close to it. That lets Cc be half as large, which
# doubles the hot slow die's crossover, where the pass device is near its linear region and the
# start-up's approach is slowest, and the slew rate at start-up. rhigh bars 1 um wide.
RZ_OHMS = 200e3

# Pass device: one unit that is always on and two more that join in range 3, through two
# series switches on the inverted range bits. The slow die trims into range 3; with three
# units its gate sits at 0.27 to 0.30 V at 1.08 V and 85 C (0.24 to 0.27 V with the former
# two), further from the linear region where the loop's crossover falls. Every other die must keep
# its gate under the OTA's ceiling at 1.32 V with the first unit alone. A 0.26 um first unit,
# which helped the typical die's start-up when hot before Rz, put the fast die's gate 20 mV
# nearer that ceiling and cost its OTA 6 dB of gain (0.3 um left 46 mV of gate margin at -20 C),
# so with Rz the first unit is 0.22 um like the others.
PASS_W = 0.22
PASS_L = 1.0
PASS_FIRST_W = 0.22
PASS_SWITCH = "w=0.5u l=0.13u"
PASS_RANGE3_UNITS = 2
# Range 3 also serves the fast die in the step and span rows, whose gate at 1.32 V must stay
# under the OTA's ceiling: two 0.22/1 um units left it at 0.74 V and compressed range 3's span
# at ff, 30 C to 117.1 mV, so the range-3 units are 1.7 um long (span 120.9 mV).
PASS_RANGE3_L = 1.7

def rhigh_length(resistance, width):
    """Drawn length of an rhigh bar of the given resistance."""
    effective = width - RHIGH_DELTA_W
    body = resistance - 2 * RHIGH_HEAD / width
    if body <= 0:
        raise ValueError(f"{resistance:.1f} ohm is too small for w = {width * 1e6:.2f} um")
    return body * effective / RHIGH_SHEET


def rhigh_resistance(length, width):
    return RHIGH_SHEET * length / (width - RHIGH_DELTA_W) + 2 * RHIGH_HEAD / width


def targets(vlow, step):
    """vprobe of each tap, tap 0 lowest."""
    return [vlow + tap * step for tap in range(TAPS)]


def middle(vlow, step):
    return vlow + (TAPS - 1) / 2 * step


def grade(vlow, vref, step, rtotal, fb_slope, fb_offset=0.0):
    """Resistance below each tap, tap 0 first."""
    vmid = middle(vlow, step)
    below = []
    for vprobe in targets(vlow, step):
        fb = vref + fb_offset + fb_slope * (vprobe - vmid)
        below.append(rtotal * fb / vprobe)
    return below


def tap(range_code, code):
    return SHIFT * range_code + code


def split(resistance, width, piece_max):
    """Equal series pieces of one long bar, none longer than piece_max."""
    pieces = 1
    while rhigh_length(resistance / pieces, width) > piece_max:
        pieces += 1
    return [rhigh_length(resistance / pieces, width)] * pieces


def segment_width(resistance):
    """Bar width, on a 0.5 um grid, that gives a segment its minimum area."""
    width = TAP_WIDTH_MIN
    while rhigh_length(resistance, width) * width < 1.02 * MIN_TAP_AREA:
        width += 0.5e-6
    return width


def um(value):
    return f"{value * 1e6:.3f}u"


def end_bar(name, start, end, resistance):
    """An untapped rhigh bar (a ladder end or Rz), in equal series pieces of END_WIDTH."""
    lines, node = [], start
    pieces = split(resistance, END_WIDTH, END_PIECE_MAX)
    for index, length in enumerate(pieces):
        after = end if index == len(pieces) - 1 else f"{name}{index}"
        lines.append(f"XR{name}{index} {node} {after} vssa rhigh w={um(END_WIDTH)} l={um(length)} b=0")
        node = after
    return lines


def inverters(name, bits, emit):
    """An inverter and a buffer for each static pin, so both polarities drive the switches."""
    for bit in range(bits):
        emit(f"XMin_{name}{bit} {name}{bit}_n {name}{bit} vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1")
        emit(f"XMip_{name}{bit} {name}{bit}_n {name}{bit} vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1")
        emit(f"XMbn_{name}{bit} {name}{bit}_p {name}{bit}_n vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1")
        emit(f"XMbp_{name}{bit} {name}{bit}_p {name}{bit}_n vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1")


def range_decoder(emit):
    """One-hot range selects: sel r is high in range r alone, a NOR2 of the other polarities.

    Only the selected range's first-level switches are on, so the unselected ranges' first-level
    tracks (about 8 fF each, 1/3 mm of Metal3) stay off the ladder."""
    for r in range(RANGES):
        low = f"range0_{'n' if r % 2 else 'p'}"
        high = f"range1_{'n' if r // 2 else 'p'}"
        emit(f"XMdpa_{r} sel{r}_mid {low} vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1")
        emit(f"XMdpb_{r} sel{r} {high} sel{r}_mid vdda sg13_lv_pmos w=0.3u l=0.13u ng=1")
        emit(f"XMdna_{r} sel{r} {low} vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1")
        emit(f"XMdnb_{r} sel{r} {high} vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1")


def tree(name, inputs, select, output, emit, switch):
    """A binary tree of nMOS switches from inputs to output, select bit 0 nearest the inputs."""
    for bit, pin in enumerate(select):
        outputs = []
        for pair in range(len(inputs) // 2):
            out = output if len(inputs) == 2 else f"{name}{bit}_{pair}"
            emit(f"XMs_{name}{bit}_{2 * pair} {inputs[2 * pair]} {pin}_n {out} vssa {switch}")
            emit(f"XMs_{name}{bit}_{2 * pair + 1} {inputs[2 * pair + 1]} {pin}_p {out} vssa {switch}")
            outputs.append(out)
        inputs = outputs


def netlist(args):
    below = grade(args.vlow, args.vref, args.step, args.rtotal, args.fb_slope, args.fb_offset_mv * 1e-3)
    if not all(upper > lower for upper, lower in zip(below[:-1], below[1:])):
        raise ValueError("taps are not monotonic")
    segments = [below[t] - below[t + 1] for t in range(TAPS - 1)]
    top = args.rtotal - below[0]
    bottom = below[-1]
    switch = f"sg13_lv_nmos w={args.switch_w:.2f}u l={args.switch_l:.2f}u ng=1"

    lines = []
    emit = lines.append
    command = " ".join(["scripts/ladder.py"] + sys.argv[1:])
    emit("* ldo_pass: pass device, Cc, load capacitor, graded ladder and tap mux")
    emit(f"* Generated by {command}; edit the script, not this file.")
    emit(f"* taps {args.vlow:.4f} to {targets(args.vlow, args.step)[-1]:.4f} V, vref {args.vref:.4f} V, "
         f"step {args.step * 1e3:.3f} mV, ladder {args.rtotal / 1e3:.1f} kohm")
    emit(f"* {RANGES} ranges of {CODES} codes, range r code c at tap {SHIFT}r + c")
    emit(f"* fb_offset {args.fb_offset_mv:.2f} mV, fb_slope {args.fb_slope:.3e}")
    emit("")
    emit(".subckt ldo_pass vdda vssa gate vprobe fb trim0 trim1 trim2 trim3 trim4 range0 range1")
    emit("")
    emit(f"* pass device, a {PASS_FIRST_W:g}/{args.pass_l:g} unit, and {PASS_RANGE3_UNITS} of "
         f"{args.pass_w:g}/{PASS_RANGE3_L:g} in range 3 alone")
    emit(f"XMpass_0 vprobe gate vdda vdda sg13_lv_pmos w={PASS_FIRST_W:.2f}u l={args.pass_l:.2f}u ng=1")
    for unit in range(1, PASS_RANGE3_UNITS + 1):
        emit(f"XMpass_{unit} pass_1 gate vdda vdda sg13_lv_pmos w={args.pass_w:.2f}u l={PASS_RANGE3_L:.2f}u ng=1")
    emit(f"XMpsw_0 pass_sw range0_n pass_1 vdda sg13_lv_pmos {PASS_SWITCH} ng=1")
    emit(f"XMpsw_1 vprobe range1_n pass_sw vdda sg13_lv_pmos {PASS_SWITCH} ng=1")
    emit("")
    side = (args.cc_pf * 1e-12 / CC_UNITS / MIM_DENSITY) ** 0.5
    emit(f"* Cc {args.cc_pf:.2f} pF, dominant pole; start-up slews the gate at 0.25 uA / Cc")
    emit(f"* {CC_UNITS} equal units, as drawn; top plates on cc_top, the last {CC_GROUND_UNITS} to vssa")
    for unit in range(CC_UNITS):
        rail = "vssa" if unit >= CC_UNITS - CC_GROUND_UNITS else "vdda"
        emit(f"XCc{unit} cc_top {rail} cap_cmim w={um(side)} l={um(side)}")
    emit(f"* Rz {args.rz_kohm:g} kohm from the gate to Cc, the zero at 1 / (2 pi Rz Cc)")
    lines += end_bar("z", "gate", "cc_top", args.rz_kohm * 1e3)
    side = (args.cl_pf * 1e-12 / MIM_DENSITY) ** 0.5
    emit(f"* load capacitor {args.cl_pf:.2f} pF; the ladder's own area capacitance does most of the")
    emit("* filtering of the ring's current pulses")
    emit(f"XCl vprobe vssa cap_cmim w={um(side)} l={um(side)}")
    emit("")

    emit(f"* ladder top, {END_WIDTH * 1e6:g} um wide: no tap, so the narrowest bar")
    lines += end_bar("top", "vprobe", "tap0", top)
    emit("")

    emit(f"* tapped segments, each at least {MIN_TAP_AREA * 1e12:.0f} um^2 for the step's mismatch")
    for index, resistance in enumerate(segments):
        width = segment_width(resistance)
        length = rhigh_length(resistance, width)
        if length * width < MIN_TAP_AREA:
            raise ValueError(f"segment {index} has {length * width * 1e12:.1f} um^2, "
                             f"below {MIN_TAP_AREA * 1e12:.0f} um^2")
        emit(f"XRseg{index} tap{index} tap{index + 1} vssa rhigh w={um(width)} l={um(length)} b=0"
             f"  $ {resistance:.1f} ohm")
    emit("")

    emit(f"* ladder bottom, {END_WIDTH * 1e6:g} um wide: no tap, so the narrowest bar")
    lines += end_bar("bot", f"tap{TAPS - 1}", "vssa", bottom)
    emit("")

    emit("* pin inverters, minimum size: the pins are static")
    inverters("range", 2, emit)
    inverters("trim", 5, emit)
    emit("")

    emit("* range decoder, minimum size: the pins are static")
    range_decoder(emit)
    emit("")

    emit(f"* mux switches {args.switch_w:g}/{args.switch_l:g} nMOS: seven in series reach fb, whose pole sits near")
    emit("* the loop's crossover, so they are short for a low on-resistance and narrow")
    emit("* for little leakage and capacitance on the taps")
    emit(f"* range switches: lane c takes tap {SHIFT}r + c; the first level on the one-hot selects,")
    emit("* ranges 0 and 1 into node r<c>_0_0, ranges 2 and 3 into r<c>_0_1, the second level on range1")
    for code in range(CODES):
        for r in range(RANGES):
            emit(f"XMs_r{code}_0_{r} tap{tap(r, code)} sel{r} r{code}_0_{r // 2} vssa {switch}")
        emit(f"XMs_r{code}_1_0 r{code}_0_0 range1_n lane{code} vssa {switch}")
        emit(f"XMs_r{code}_1_1 r{code}_0_1 range1_p lane{code} vssa {switch}")
    emit("")

    emit("* code tree, trim0 at the lanes")
    tree("c", [f"lane{code}" for code in range(CODES)], [f"trim{bit}" for bit in range(5)], "fb", emit, switch)
    emit("")

    emit(".ends ldo_pass")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--vlow", type=float, default=0.4107, help="vprobe of tap 0 (range 0, code 0), V")
    parser.add_argument("--vref", type=float, default=0.39, help="reference voltage, V")
    parser.add_argument("--step", type=float, default=3.905e-3, help="vprobe step, V")
    parser.add_argument("--rtotal", type=float, default=400e3, help="ladder total, ohm")
    parser.add_argument("--fb-slope", type=float, default=0.0,
                        help="dfb/dvprobe of the closed loop, from the ladder bench")
    parser.add_argument("--fb-offset-mv", type=float, default=0.0,
                        help="OTA systematic offset at fb, mV, from the ladder bench")
    parser.add_argument("--cc-pf", type=float, default=6.0, help="Cc, pF")
    parser.add_argument("--rz-kohm", type=float, default=RZ_OHMS / 1e3, help="Rz in series with Cc, kohm")
    parser.add_argument("--cl-pf", type=float, default=0.05, help="load capacitor at vprobe, pF")
    parser.add_argument("--pass-w", type=float, default=PASS_W, help="pass unit width, um")
    parser.add_argument("--pass-l", type=float, default=PASS_L, help="pass unit length, um")
    parser.add_argument("--switch-w", type=float, default=0.3, help="mux switch width, um")
    parser.add_argument("--switch-l", type=float, default=0.3, help="mux switch length, um")
    parser.add_argument("--output", default="cells/ldo_pass.sp")
    args = parser.parse_args()
    if not 0.30 <= args.vlow <= 0.70:
        parser.error("vlow must lie from 0.30 to 0.70 V")
    if not 0.30 <= args.vref <= 0.50:
        parser.error("vref must lie from 0.30 to 0.50 V")
    if args.vref >= 0.95 * args.vlow:
        parser.error(f"vref must lie at least 5% below the tap-0 vprobe ({args.vlow:.4f} V)")
    if not 0 < args.cl_pf <= 0.5:
        parser.error("the load capacitor must lie from 0 to 0.5 pF")
    text = netlist(args)
    with open(args.output, "w") as handle:
        handle.write(text)


if __name__ == "__main__":
    main()
