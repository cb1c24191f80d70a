import shutil
import subprocess

import pytest

from cacrel import convert, design, master, spice, whole
from cacrel.convert import Calibration

CURVE = master.read_master_curve(spice.ROOT / "data" / "master_curve.json").values


@pytest.fixture
def capital_folder(tmp_path, monkeypatch):
    """A run folder inside a clone whose path has capitals, holding a copy of the built image."""
    clone = tmp_path / "Clone With Capitals"
    (clone / "build").mkdir(parents=True)
    shutil.copy(spice.ROOT / "build" / "cacrel_logic.vvp", clone / "build" / "cacrel_logic.vvp")
    monkeypatch.setattr(spice, "ROOT", clone)
    folder = clone / "build" / "Run_Folder"
    folder.mkdir()
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    return folder


def test_image_is_linked_under_a_lower_case_name(capital_folder):
    name = whole.logic_image()
    assert name == name.lower()
    assert (capital_folder / name).resolve() == (spice.ROOT / "build" / "cacrel_logic.vvp").resolve()
    assert whole.logic_image() == name


def test_missing_image_fails(capital_folder, monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "ROOT", tmp_path / "Nowhere")
    with pytest.raises(spice.SimulationError):
        whole.logic_image()


PROBE_1MHZ = "vprobe probe_src 0 pulse(0 1.2 0.35u 1n 1n 499n 1u)"


def run_logic(folder, calibration, t_start=2e-6, probe=PROBE_1MHZ):
    """cacrel_logic on a bench probe clock, 1 MHz unless told, with calibration written through
    the register port: its outputs and the N30 and D30 read back."""
    writes = [(whole.N30_ADDRESS, calibration.n_count), (whole.D30_ADDRESS, calibration.d_count)]
    steps, read_times = whole.register_steps(writes, [whole.N30_ADDRESS, whole.D30_ADDRESS])
    stop = t_start + design.DMAX / design.F_REF + whole.CONVERSION_TAIL
    lines = ["known answer for the logic in d_cosim",
             probe, "rprobe probe_src probe_clk 1k",
             "cprobe probe_clk 0 10f",
             *whole.logic_lines(1.2, t_start, steps),
             ".control", "set num_threads=1", "save " + " ".join(whole.LOGIC_OUTPUTS), f"tran 2n {stop:.6g}",
             *whole.logic_control(1.2, t_start, stop, read_times), ".endc", ".end"]
    (folder / "deck.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return whole.logic_outputs(spice.measures(done.stdout), 1.2, reads=2)


# N30 and D30 off their reset values, so a write that does not land shows. Swapped addresses would
# give code 0 in the second case and a saturated ratio in the first.
CALIBRATIONS = [Calibration(150, 2100), Calibration(300, 1500)]


@pytest.mark.parametrize("calibration", CALIBRATIONS, ids=["above_30c", "below_30c"])
def test_logic_converts_from_a_folder_with_capitals(capital_folder, calibration):
    # a window of 256 reference cycles holds 25 whole cycles of the 1 MHz clock
    outputs = run_logic(capital_folder, calibration)
    assert (outputs["n_count"], outputs["d_count"]) == (25, 250)
    assert outputs["reads"] == [calibration.n_count, calibration.d_count]
    assert outputs["valid"]
    expected = convert.convert(25, 250, calibration.n_count, calibration.d_count, CURVE)
    assert expected.valid
    assert outputs["code"] == expected.code
    assert outputs["t_valid"] - outputs["t_done"] == pytest.approx(whole.CONVERSION_CYCLES / design.F_REF, abs=1e-9)


def test_stopped_probe_gives_error_and_no_valid(capital_folder):
    outputs = run_logic(capital_folder, CALIBRATIONS[0], probe="vprobe probe_src 0 0")
    assert (outputs["n_count"], outputs["d_count"]) == (0, 0)
    assert outputs["error_high"] == pytest.approx(1.2)
    assert outputs["valid_high"] == pytest.approx(0.0)
    assert not outputs["valid"]
    assert "t_done" not in outputs and "t_valid" not in outputs


def test_the_two_calibrations_give_different_codes():
    # r = 1.4 (5734) lies in segment 9, 1.3816 to 1.6191, so 144 + round(16 * 75 / 973) = 145;
    # r = 0.5 (2048) lies in segment 3, 1722 to 2164, so 48 + round(16 * 326 / 442) = 60
    codes = [convert.convert(25, 250, c.n_count, c.d_count, CURVE).code for c in CALIBRATIONS]
    assert codes == [145, 60]
    swapped = [convert.convert(25, 250, c.d_count, c.n_count, CURVE).code for c in CALIBRATIONS]
    assert swapped[0] != codes[0] and swapped[1] != codes[1]


# Register port

def word(levels, pins):
    return "".join(str(levels[pin]) for pin in pins)


ADDRESS = whole.REGISTER_PINS[1:6]
DATA = whole.REGISTER_PINS[6:]


def test_register_steps_write_then_read():
    steps, read_times = whole.register_steps([(16, 0x1234), (3, 0xFFFF)], [16, 3])
    assert len(steps) == 5
    assert steps[0] == (0.0, {pin: 0 for pin in whole.REGISTER_PINS})
    # the first write is taken at reference edge 6 (650.5 ns), so it is presented after edge 5
    time, levels = steps[1]
    assert time == pytest.approx(550.5e-9 + 10e-9)
    assert (levels["reg_we"], word(levels, ADDRESS), word(levels, DATA)) == (1, "10000", format(0x1234, "016b"))
    time, levels = steps[2]
    assert time == pytest.approx(650.5e-9 + 10e-9)
    assert (levels["reg_we"], word(levels, ADDRESS), word(levels, DATA)) == (1, "00011", "1" * 16)
    assert [(levels["reg_we"], word(levels, ADDRESS), word(levels, DATA)) for _, levels in steps[3:]] == \
        [(0, "10000", "0" * 16), (0, "00011", "0" * 16)]
    # each address is read just before the edge that ends its cycle
    assert read_times == pytest.approx([850.5e-9 - 10e-9, 950.5e-9 - 10e-9])


def test_register_steps_without_reads_end_the_write():
    steps, read_times = whole.register_steps([(17, 5)], [])
    assert read_times == []
    assert set(steps[-1][1].values()) == {0}
    assert steps[-1][0] > steps[-2][0]


@pytest.mark.parametrize("writes, reads", [([(32, 1)], []), ([(-1, 1)], []), ([(16, 1 << 16)], []),
                                           ([(16, -1)], []), ([(16, 2.5)], []), ([("16", 1)], []),
                                           ([], [32]), ([], [None])])
def test_register_steps_refuse_garbled_accesses(writes, reads):
    with pytest.raises(ValueError):
        whole.register_steps(writes, reads)


def test_register_sources_drive_only_the_pins_that_move():
    # N30 = 0b1_0000_0000_0101 at address 16: reg_we, reg_addr4, reg_wdata12, 2 and 0 move
    steps, _ = whole.register_steps([(16, 0x1005)], [16])
    lines, driven, nodes = whole.register_sources(1.2, steps)
    assert driven == ["reg_we", "reg_addr4", "reg_wdata12", "reg_wdata2", "reg_wdata0"]
    assert len(lines) == len(driven)
    assert all(nodes[pin] == "d_low" for pin in whole.REGISTER_PINS if pin not in driven)
    assert all(nodes[pin] == f"d_{pin}" for pin in driven)
    # reg_we rises after edge 5 and falls after edge 6; reg_addr4 rises once and stays
    assert lines[0] == "vreg_we reg_we 0 pwl(0 0 5.605e-07 0 5.615e-07 1.2 6.605e-07 1.2 6.615e-07 0)"
    assert lines[1] == "vreg_addr4 reg_addr4 0 pwl(0 0 5.605e-07 0 5.615e-07 1.2)"


def test_reference_edges_are_mid_level_crossings():
    assert whole.reference_edge(0) == pytest.approx(50.5e-9)
    assert whole.reference_edge(6) == pytest.approx(650.5e-9)
    assert whole.reference_edges(0.6e-6, 0.9e-6) == pytest.approx([650.5e-9, 750.5e-9, 850.5e-9])


# Outputs of the logic

GOOD = {"n_count": 25.0, "d_count": 250.0, "code": 145.0, "read0": 150.0, "read1": 2100.0,
        "valid_high": 1.2, "error_high": 0.0, "t_done": 27.65e-6, "t_valid": 31.75e-6}


def test_outputs_of_a_good_conversion():
    outputs = whole.logic_outputs(GOOD, 1.2, reads=2)
    assert (outputs["n_count"], outputs["d_count"], outputs["code"]) == (25, 250, 145)
    assert outputs["reads"] == [150, 2100]
    assert outputs["valid"] is True
    assert outputs["t_valid"] > outputs["t_done"]


@pytest.mark.parametrize("valid_high, error_high, valid", [(1.2, 0.0, True), (0.0, 1.2, False), (1.2, 1.2, False),
                                                           (0.0, 0.0, False), (0.5, 0.0, False), (0.7, 0.0, True)])
def test_valid_needs_a_valid_pulse_and_no_error(valid_high, error_high, valid):
    outputs = whole.logic_outputs({**GOOD, "valid_high": valid_high, "error_high": error_high}, 1.2, reads=2)
    assert outputs["valid"] is valid


@pytest.mark.parametrize("missing", ["n_count", "d_count", "code", "read1", "valid_high", "error_high"])
def test_missing_output_fails(missing):
    found = {name: value for name, value in GOOD.items() if name != missing}
    with pytest.raises(spice.SimulationError):
        whole.logic_outputs(found, 1.2, reads=2)


@pytest.mark.parametrize("name", ["n_count", "code", "read0"])
def test_unknown_bit_fails(name):
    # an unknown bit sits at half the supply, which leaves half an LSB or more in the word
    with pytest.raises(spice.SimulationError):
        whole.logic_outputs({**GOOD, name: GOOD[name] + 0.5}, 1.2, reads=2)
