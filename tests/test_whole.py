"""The held-ring sweep split into decks side by side: the split, and the merge of their values."""

import re

import pytest

from cacrel import spice, trim, whole


def test_chunks_keep_order_and_neighbours():
    assert whole.chunks(range(10), 4) == [[0, 1, 2], [3, 4, 5], [6, 7], [8, 9]]
    assert whole.chunks(range(128), 4) == [list(range(32 * k, 32 * k + 32)) for k in range(4)]


def test_chunks_never_more_than_items_and_never_empty():
    assert whole.chunks([7, 8], 4) == [[7], [8]]
    assert whole.chunks([7, 8], 0) == [[7, 8]]


def fake_runs(monkeypatch, broken=None):
    """spice.run that answers each held-ring deck with vprobe = 0.4 + range / 10 + code / 1000
    and fb = the same less 0.3 V, and records the deck names. The deck named broken loses its
    last value."""
    decks = []

    def run(name, body):
        decks.append(name)
        lines = []
        for r, c in re.findall(r'echo "vprobe_r(\d+)c(\d+)', body):
            value = 0.4 + int(r) / 10 + int(c) / 1000
            lines += [f"vprobe_r{r}c{c} = {value:.6f}", f"xdut_fb_r{r}c{c} = {value - 0.3:.6f}"]
        if name == broken:
            lines = lines[:-1]
        return "\n".join(lines)

    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(spice, "circuit_lines", lambda **_: [])
    return decks


def test_sweep_merges_every_deck(monkeypatch):
    decks = fake_runs(monkeypatch)
    values = whole.dc_points("settings", 30.0, 1.2, trim.all_settings(), ["vprobe", "xdut.fb"], jobs=4)
    assert sorted(decks) == ["settings_1", "settings_2", "settings_3", "settings_4"]
    assert len(values) == trim.RANGES * trim.CODES
    assert values[(2, 5)]["vprobe"] == pytest.approx(0.605)
    assert values[(2, 5)]["xdut.fb"] == pytest.approx(0.305)
    assert values[(0, 31)]["vprobe"] == pytest.approx(0.431)


def test_sweep_runs_dc_jobs_decks_by_default(monkeypatch):
    decks = fake_runs(monkeypatch)
    whole.dc_points("settings", 30.0, 1.2, trim.all_settings(), ["vprobe"])
    assert sorted(decks) == [f"settings_{index + 1}" for index in range(whole.DC_JOBS)]


def test_one_deck_keeps_its_name(monkeypatch):
    decks = fake_runs(monkeypatch)
    values = whole.dc_points("ladder", 30.0, 1.2, [(1, 3)], ["vprobe"])
    assert decks == ["ladder"]
    assert values == {(1, 3): {"vprobe": pytest.approx(0.503)}}


def test_missing_value_in_one_deck_fails(monkeypatch):
    fake_runs(monkeypatch, broken="settings_3")
    with pytest.raises(spice.SimulationError, match="settings_3"):
        whole.dc_points("settings", 30.0, 1.2, trim.all_settings(), ["vprobe", "xdut.fb"], jobs=4)
