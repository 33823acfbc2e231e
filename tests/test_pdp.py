# ----------------------------------------------------------------------------
# test_pdp.py  Power-delay product bench and its post command
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from hazel_ring import pdp, swing, truth
from hazel_ring.pdp import PdpError

ROOT  = Path(__file__).resolve().parent.parent
TRUTH = ROOT / "cells" / "truth.toml"
CELL  = "ha_fa_axa3_1"
HOLD  = 4e-9
VDD   = 1.8


def test_committed_deck_is_the_generated_one(monkeypatch):
    monkeypatch.chdir(ROOT)
    assert (ROOT / pdp.DECK).read_text() == pdp.deck()


# ----------------------------------------------------------------------------
# Synthetic runs
# ----------------------------------------------------------------------------

def waves(path, slow=None, slow_delay=300e-12, delay=100e-12, skip=None):
    """A wrdata file of the adder's pins over the walk: inputs step 50 ps into
    each hold, and each output follows its truth table after `delay`, or
    after `slow_delay` at the step (before, after) given as slow."""
    logic = truth.read(TRUTH)[CELL]
    order = swing.walk(3)
    names = list(logic.inputs) + list(logic.outputs)
    step = 10e-12
    rows = []
    count = int(len(order) * HOLD / step)
    for index in range(count):
        t = index * step
        hold = int(t // HOLD)
        into = t - hold * HOLD
        now = order[hold]
        before = order[hold - 1] if hold else now
        values = []
        for position, pin in enumerate(logic.inputs):
            level = int(now[position] if into >= 50e-12 else before[position])
            values.append(level * VDD)
        for output in logic.outputs:
            late = slow_delay if (before, now) == slow else delay
            vector = now if into >= 50e-12 + late else before
            level = logic.value(output, vector)
            if skip == (output, before, now):
                level = logic.value(output, before)
            values.append(level * VDD)
        rows.append(" ".join(f"{t:.6e} {v:.6e}" for v in values))
    Path(path).write_text("\n".join(rows) + "\n")
    return names


def energy(path, lines=None):
    text = lines if lines is not None else [
        "duration 2.280000e-07",
        f"energy {CELL} 2.28e-12 vdd {VDD}",
        f"energy ha_fa_ema_1 4.56e-12 vdd {VDD}"]
    Path(path).write_text("\n".join(text) + "\n")


def run(tmp_path, **kwargs):
    energy(tmp_path / pdp.ENERGY)
    waves(tmp_path / pdp.WAVES.format(cell=CELL), **kwargs)
    return pdp.figures(tmp_path, cells=(CELL,), truth_path=TRUTH)


# ----------------------------------------------------------------------------
# Figures against a hand calculation
# ----------------------------------------------------------------------------

def test_product_by_hand(tmp_path):
    # 2.28 pJ over 228 ns is 10 uW; the slowest edge takes 300 ps, so the
    # product is 3 fJ
    found = run(tmp_path, slow=("001", "101"))
    assert found["axa3_power_uw"] == pytest.approx(10.0)
    assert found["axa3_delay_ns"] == pytest.approx(0.3, abs=0.011)
    assert found["axa3_pdp_fj"] == pytest.approx(3.0, rel=0.04)


@pytest.mark.parametrize("slow", [("001", "101"), ("011", "001")])
def test_worst_delay_at_either_step(tmp_path, slow):
    logic = truth.read(TRUTH)[CELL]
    names = waves(tmp_path / "waves.txt", slow=slow)
    times, traces = pdp.read_waves(tmp_path / "waves.txt", names)
    found = pdp.delays(CELL, logic, times, traces, swing.walk(3), HOLD, VDD)
    slowest = pdp.worst(found)
    assert (slowest.before, slowest.after) == slow
    assert slowest.seconds == pytest.approx(300e-12, abs=11e-12)
    assert pdp.worst(list(reversed(found))) == slowest


def test_worst_keeps_one_of_equal_delays_in_either_order():
    one = pdp.Delay(CELL, "A", "COUT", "rise", "010", "110", 2e-10)
    two = pdp.Delay(CELL, "B", "SUM", "fall", "001", "011", 2e-10)
    assert pdp.worst([one, two]) == pdp.worst([two, one]) == one


def test_steps_with_two_inputs_changing_are_left_out(tmp_path):
    # 000 to 011 changes two inputs, so a slow edge there is not an arc
    found = run(tmp_path, slow=("000", "011"))
    assert found["axa3_delay_ns"] == pytest.approx(0.1, abs=0.011)


# ----------------------------------------------------------------------------
# Refused inputs
# ----------------------------------------------------------------------------

def test_output_that_never_follows_fails(tmp_path):
    with pytest.raises(PdpError, match="COUT does not follow A at step 001 to 101"):
        run(tmp_path, skip=("COUT", "001", "101"))


def test_arcs_of_reduced_swing_are_left_out(tmp_path):
    # CIN to COUT at A = 0, B = 1 has no Liberty timing, so neither a slow
    # edge there nor one that never comes is an arc of the figure
    found = run(tmp_path, slow=("010", "011"))
    assert found["axa3_delay_ns"] == pytest.approx(0.1, abs=0.011)
    found = run(tmp_path, skip=("COUT", "010", "011"))
    assert found["axa3_delay_ns"] == pytest.approx(0.1, abs=0.011)


@pytest.mark.parametrize("lines, words", [
    (["duration 2.28e-07", f"energy {CELL} 2e-12 vdd 1.8", f"energy {CELL} 2e-12 vdd 1.8"], "twice"),
    (["duration 2.28e-07", f"energy {CELL} 2e-12 1.8"], "not 'duration"),
    (["duration 2.28e-07", f"energy {CELL} 2e-12 vdd nan"], "supply"),
    (["duration 2.28e-07", f"energy {CELL} -2e-12 vdd 1.8"], "not above zero"),
    ([f"energy {CELL} 2e-12 vdd 1.8"], "no duration"),
    (["duration 2.28e-07"], f"no energy of {CELL}"),
])
def test_energy_file_refused(tmp_path, lines, words):
    energy(tmp_path / pdp.ENERGY, lines)
    with pytest.raises(PdpError, match=words):
        pdp.read_energy(tmp_path / pdp.ENERGY, (CELL,))


def test_garbled_or_missing_waveform(tmp_path):
    names = waves(tmp_path / "waves.txt")
    lines = (tmp_path / "waves.txt").read_text().splitlines()
    lines[7] = lines[7].replace("e", "x", 1)
    (tmp_path / "waves.txt").write_text("\n".join(lines))
    with pytest.raises(PdpError, match="line 8"):
        pdp.read_waves(tmp_path / "waves.txt", names)
    (tmp_path / "waves.txt").write_text("\n".join(reversed(lines[:3])))
    with pytest.raises(PdpError, match="time does not rise"):
        pdp.read_waves(tmp_path / "waves.txt", names)
    with pytest.raises(PdpError, match="No such file"):
        pdp.read_waves(tmp_path / "none.txt", names)


def test_post_command_fails_by_name(tmp_path, capsys):
    energy(tmp_path / pdp.ENERGY)
    assert pdp.main(["post", "--folder", str(tmp_path), "--truth", str(TRUTH)]) == 1
    assert "waves_ha_fa_ema_1.txt" in capsys.readouterr().err
