import re
import sys

import pytest

from rastel.blocks import double_tail as block
from rastel.blocks.gated_comparator import Size
from rastel.errors import ParameterError
from rastel.primitives.device_array import DeviceArray
from rastel.primitives.diff_pair import DiffPair
from rastel.primitives.latch_pair import LatchPair

PINS = ["INP", "INN", "CLK", "OUTP", "OUTN", "VDD", "VSS"]
SIZES = dict(tail=Size(1.0, 0.35, 2), pair=Size(1.0, 0.35, 8), precharge=Size(0.42, 0.35, 1),
             hold=Size(0.42, 0.35, 4), latch_n=Size(0.42, 0.35, 2), latch_p=Size(0.42, 0.6, 8),
             tail_p=Size(1.25, 0.75, 2), inverter_n=Size(0.42, 0.35, 2), inverter_p=Size(0.42, 0.35, 2))
# each sub-cell's instance line: nets in the sub-cell's port order, and the sub-cell
INSTANCES = {
    "xtail": ("TAIL CLK VSS", "tail_switch"),
    "xpair": ("INP INN DIP DIN TAIL VSS", "diff_pair_n"),
    "xpre": ("DIP CLK DIN VDD", "precharge_switches"),
    "xhold": ("OUTP DIP OUTN DIN VSS", "hold_switches"),
    "xlatn": ("OUTN OUTP VSS VSS", "latch_pair_n"),
    "xlatp": ("OUTN OUTP TAILP VDD", "latch_pair_p"),
    "xtailp": ("TAILP CLKB VDD", "tail_switch_p"),
    "xinvn": ("CLKB CLK VSS", "clock_inverter_n"),
    "xinvp": ("CLKB CLK VDD", "clock_inverter_p"),
}
WIRING = {"DIP": 4.0, "DIN": 4.0, "OUTP": 4.0, "OUTN": 4.0, "CLK": 5.0, "CLKB": 2.0, "TAIL": 2.0, "TAILP": 2.0}
MODELS = {"sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt"}


@pytest.fixture(scope="module")
def study(script):
    return script("benches/sizing/double_tail.py", "double_tail_study")


@pytest.fixture(scope="module")
def rise(repository, script):
    sys.path.insert(0, str(repository / "benches"))
    return script("benches/sizing/decision_rise_post.py", "decision_rise_post")


@pytest.fixture(scope="module")
def built(study, tmp_path_factory):
    out = tmp_path_factory.mktemp("dt")
    netlist, wiring = study.write_netlist(block.Sizes(**SIZES), out)
    return netlist.read_text(), wiring


def subcircuits(text):
    """Each .subckt's name, ports and body lines, with continuation lines joined."""
    found = {}
    name = None
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if words and words[0] == ".subckt":
            name = words[1]
            found[name] = (words[2:], [])
        elif words and words[0] == ".ends":
            name = None
        elif name and words and not words[0].startswith("*"):
            found[name][1].append(words)
    return found


# block

def test_pins_follow_the_pin_table(built):
    ports, _ = subcircuits(built[0])["gated_comparator"]
    assert ports == PINS


def test_core_is_wired_as_a_double_tail(built):
    _, lines = subcircuits(built[0])["gated_comparator"]
    found = {words[0]: (" ".join(words[1:-1]), words[-1]) for words in lines if words[0].startswith("x")}
    assert found == INSTANCES


def test_every_device_stands_in_a_primitive_of_the_library(built):
    cells = block.subcells(block.Sizes(**SIZES))
    assert all(isinstance(cell, (DeviceArray, DiffPair, LatchPair)) for cell in cells.values())
    found = subcircuits(built[0])
    assert set(found) == {"gated_comparator"} | {cell.name for cell in cells.values()}
    _, top = found["gated_comparator"]
    assert not [words for words in top if words[0].upper().startswith("XM")]
    for name, (_, lines) in found.items():
        for words in lines:
            if words[0].startswith("XM"):
                assert words[5] in MODELS, (name, words)


def test_devices_take_the_sizes_given(built):
    found = subcircuits(built[0])
    for cell, size, model in (("tail_switch_p", SIZES["tail_p"], "pfet"), ("latch_pair_p", SIZES["latch_p"], "pfet"),
                              ("hold_switches", SIZES["hold"], "nfet")):
        devices = [words for words in found[cell][1] if words[0].startswith("XM") and "DUMMY" not in words[0]]
        assert devices
        for words in devices:
            text = " ".join(words)
            assert f"__{model}_01v8_lvt" in text
            assert f"W={size.w:g} " in text and f"L={size.l:g} " in text


def test_outp_is_held_by_the_inp_side(built):
    _, hold = subcircuits(built[0])["hold_switches"]
    gates = {words[1]: words[2] for words in hold if words[0] in ("XMA", "XMB")}
    assert gates == {"OUTP": "DIP", "OUTN": "DIN"}
    _, pair = subcircuits(built[0])["diff_pair_n"]
    assert {words[1]: words[2] for words in pair if words[0] in ("XMA", "XMB")} == {"DA": "GA", "DB": "GB"}


def test_wiring_capacitors_are_written(built):
    text, wiring = built
    assert wiring == WIRING
    _, lines = subcircuits(text)["gated_comparator"]
    capacitors = {words[1]: words[3] for words in lines if words[0].startswith("CWIRE_")}
    assert capacitors == {net: f"{value}f" for net, value in WIRING.items()}
    assert all(words[2] == "VSS" for words in lines if words[0].startswith("CWIRE_"))


@pytest.mark.parametrize("role, size, message", [
    ("hold", Size(0.3, 0.35, 2), "under the least width"),
    ("latch_p", Size(0.42, 0.3, 2), "under the least length"),
    ("pair", Size(1.0, 0.35, 6), "fingers 6 per side"),
    ("latch_n", Size(0.42, 0.35, 3), "fingers 3 per side"),
])
def test_wrong_size_is_refused(role, size, message):
    with pytest.raises(ParameterError, match=message):
        block.subcells(block.Sizes(**{**SIZES, role: size}))


@pytest.mark.parametrize("role, size, message", [
    ("tail_p", Size(1.0, 1.0, 3), "tail_p fingers 3 is odd"),
    ("tail", Size(1.0, 0.35, 0), "tail fingers 0"),
    ("tail", Size(1.0, 0.35, 2.0), "tail fingers 2.0"),
    ("pair", Size(-1.0, 0.35, 8), "pair w -1.0"),
    ("hold", (0.42, 0.35, 2), "is not a Size"),
])
def test_sizes_refuse_a_malformed_size(role, size, message):
    with pytest.raises(ParameterError, match=message):
        block.Sizes(**{**SIZES, role: size})


def test_instances_need_every_role():
    cells = block.subcells(block.Sizes(**SIZES))
    del cells["clock_inverter_p"]
    with pytest.raises(ValueError, match="takes the roles"):
        block.instances(cells)


# study script

def entry():
    return {role: [size.w, size.l, size.fingers] for role, size in SIZES.items()}


def test_point_is_read(study):
    assert study.sizes_of(entry()) == block.Sizes(**SIZES)


@pytest.mark.parametrize("change, message", [
    ({"hold": None}, "no size for hold"),
    ({"spare": [1, 1, 1]}, "unknown key 'spare'"),
    ({"tail": [1.0, 0.35]}, r"is not \[w per finger, l, fingers\]"),
    ({"corners": "ss_m40"}, "is not a list of corner names"),
])
def test_malformed_point_fails(study, change, message):
    point = entry()
    for key, value in change.items():
        if value is None:
            del point[key]
        else:
            point[key] = value
    with pytest.raises(study.PointError, match=message):
        study.sizes_of(point, "d0")


def test_point_whose_runs_give_nothing_fails(study, monkeypatch, tmp_path, capsys):
    # a simulator that writes no run folder stands for a run that crashed
    monkeypatch.setattr(study, "simulate", lambda *arguments: 1)
    monkeypatch.setattr(study, "ROOT", tmp_path)
    points = tmp_path / "points.toml"
    points.write_text("[d0]\n" + "".join(f"{key} = {value}\n" for key, value in entry().items()))
    assert study.main(["double_tail.py", "d0", "--points", str(points)]) == 1
    err = capsys.readouterr().err
    assert "no figures from decision at ss_m40: no file" in err
    assert "no figures from standby at ff_85: no file" in err
    assert (tmp_path / "build" / "study" / "dt_d0" / "netlist" / "gated_comparator.spice").is_file()


def test_unknown_point_fails(study, tmp_path):
    points = tmp_path / "points.toml"
    points.write_text("[d0]\n")
    with pytest.raises(SystemExit, match="no point 'd9'"):
        study.main(["double_tail.py", "d9", "--points", str(points)])


# post script of the rising decision

VDD = 1.2
PERIOD = 4e-9
EDGE = 62.5e-12
RISES = [PERIOD / 2 + k * PERIOD for k in range(4)] + [4 * PERIOD + 20e-9 + PERIOD / 2]
SUPPLY = 20e-6
CLOCK = 8e-6


def pwl(points):
    return lambda t: next((v0 + (v1 - v0) * (t - t0) / (t1 - t0) for (t0, v0), (t1, v1) in zip(points, points[1:])
                           if t0 <= t <= t1), points[-1][1])


def winner(delay, settle):
    """An output that crosses half supply at delay and 0.9 of the supply at settle, then reaches VDD."""
    return [(0.0, 0.0), (delay, VDD / 2), (settle, 0.9 * VDD), (settle + 50e-12, VDD)]


def cycles_wave(path, winners, loser_peak=0.0, reset_level=0.0, rises=5):
    """Gate cycles in which the output that must rise follows winners[k], points (time after the rise,
    level) held at the last level until the clock has fallen, and then returns to reset_level; the
    other output rises to loser_peak in the middle of the evaluation."""
    clock, outputs = [(0.0, 0.0)], [[(0.0, reset_level)], [(0.0, reset_level)]]
    for k, start in enumerate(RISES[:rises]):
        stop = start + PERIOD / 2
        clock += [(start - EDGE / 2, 0.0), (start + EDGE / 2, VDD), (stop - EDGE / 2, VDD), (stop + EDGE / 2, 0.0)]
        high, low = (0, 1) if k % 2 == 0 else (1, 0)
        points = [(start, reset_level)] + [(start + t, v) for t, v in winners[k][1:]]
        outputs[high] += points + [(stop + EDGE, points[-1][1]), (stop + 300e-12, reset_level)]
        outputs[low] += [(start, reset_level), (start + 500e-12, loser_peak), (stop + 300e-12, reset_level)]
    end = RISES[-1] + PERIOD
    clock.append((end, 0.0))
    for points in outputs:
        points.append((end, reset_level))
    # the clock current changes sign at every half period, each change within 0.2 ps
    halves = range(1, int(end / (PERIOD / 2)) + 1)
    steps = {round(m * PERIOD / 2 + side * 1e-13, 15) for m in halves for side in (-1, 1)}
    times = sorted({round(t, 15) for t, _ in clock + outputs[0] + outputs[1]} | steps
                   | {round(i * 100e-12, 15) for i in range(int(end / 100e-12))})
    series = [pwl(clock), pwl(outputs[0]), pwl(outputs[1]), lambda t: SUPPLY,
              lambda t: CLOCK if (t % PERIOD) < PERIOD / 2 else -CLOCK]
    lines = [" ".join(f"{t:.12e} {f(t):.12e}" for f in series) for t in times]
    path.write_text("\n".join(lines) + "\n")


DELAYS = [300e-12, 310e-12, 320e-12, 330e-12, 340e-12]
SETTLES = [600e-12, 610e-12, 620e-12, 630e-12, 640e-12]
WINNERS = [winner(delay, settle) for delay, settle in zip(DELAYS, SETTLES)]


def figures(rise, folder):
    return rise.figures(folder, VDD)


def test_delay_settled_and_energy_are_read(rise, tmp_path):
    cycles_wave(tmp_path / "decision_wave.dat", WINNERS)
    found, unsettled = figures(rise, tmp_path)
    assert unsettled == []
    assert found["delay_ps"] == pytest.approx(340, abs=0.01)
    assert found["settled_ps"] == pytest.approx(640, abs=0.01)
    assert [found[f"delay_{k}_ps"] for k in range(1, 6)] == pytest.approx([d * 1e12 for d in DELAYS], abs=0.01)
    assert [found[f"settled_{k}_ps"] for k in range(1, 6)] == pytest.approx([s * 1e12 for s in SETTLES], abs=0.01)
    assert found["energy_vdd_fj"] == pytest.approx(VDD * SUPPLY * 2 * PERIOD / 2 * 1e15, rel=1e-6)
    # the clock delivers for half of each period and takes back for the other half, which is not credited
    assert found["energy_clk_fj"] == pytest.approx(VDD * CLOCK * PERIOD / 2 * 1e15, rel=1e-4)
    assert found["energy_fj"] == pytest.approx(found["energy_vdd_fj"] + found["energy_clk_fj"])


@pytest.mark.parametrize("worst", [0, 4])
def test_worst_delay_and_settled_time_are_picked_in_either_cycle(rise, tmp_path, worst):
    winners = [winner(300e-12, 600e-12)] * 5
    winners[worst] = winner(450e-12, 900e-12)
    cycles_wave(tmp_path / "decision_wave.dat", winners)
    found, _ = figures(rise, tmp_path)
    assert found["delay_ps"] == pytest.approx(450, abs=0.01)
    assert found["settled_ps"] == pytest.approx(900, abs=0.01)


@pytest.mark.parametrize("worst_delay, worst_settled", [(0, 4), (4, 0)])
def test_worst_delay_and_worst_settled_time_may_lie_in_different_cycles(rise, tmp_path, worst_delay, worst_settled):
    winners = [winner(300e-12, 600e-12)] * 5
    winners[worst_delay] = winner(450e-12, 700e-12)
    winners[worst_settled] = winner(400e-12, 900e-12)
    cycles_wave(tmp_path / "decision_wave.dat", winners)
    found, _ = figures(rise, tmp_path)
    assert found["delay_ps"] == pytest.approx(450, abs=0.01)
    assert found["settled_ps"] == pytest.approx(900, abs=0.01)


@pytest.mark.parametrize("peak, unsettled", [(0.9 * VDD - 1e-4, [3]), (0.9 * VDD + 1e-4, [])])
def test_settled_level_is_judged_at_its_bound(rise, tmp_path, peak, unsettled):
    winners = list(WINNERS)
    winners[2] = [(0.0, 0.0), (320e-12, VDD / 2), (620e-12, peak)]
    cycles_wave(tmp_path / "decision_wave.dat", winners)
    found, missed = figures(rise, tmp_path)
    assert missed == unsettled
    # an unsettled cycle counts the time from the rise to the fall through half supply, a lower bound
    expected = PERIOD / 2 if unsettled else 620e-12
    assert found["settled_3_ps"] == pytest.approx(expected * 1e12, abs=0.1)


@pytest.mark.parametrize("peak, fails", [(VDD / 2 - 1e-4, True), (VDD / 2 + 1e-4, False)])
def test_rising_output_is_judged_at_half_supply(rise, tmp_path, peak, fails):
    winners = list(WINNERS)
    winners[1] = [(0.0, 0.0), (500e-12, peak)]
    cycles_wave(tmp_path / "decision_wave.dat", winners)
    if fails:
        with pytest.raises(rise.FigureError, match="cycle 2: OUTN did not rise before the clock fell"):
            figures(rise, tmp_path)
    else:
        assert figures(rise, tmp_path)[0]["delay_2_ps"] == pytest.approx(500, abs=0.2)


@pytest.mark.parametrize("level, fails", [(VDD / 2 + 1e-4, True), (VDD / 2 - 1e-4, False)])
def test_other_output_just_past_half_supply_is_a_wrong_decision(rise, tmp_path, level, fails):
    cycles_wave(tmp_path / "decision_wave.dat", WINNERS, loser_peak=level)
    if fails:
        with pytest.raises(rise.FigureError, match="cycle 1: OUTN rose where OUTP had to"):
            figures(rise, tmp_path)
    else:
        assert figures(rise, tmp_path)[1] == []


def test_outputs_not_reset_fail(rise, tmp_path):
    cycles_wave(tmp_path / "decision_wave.dat", WINNERS, reset_level=VDD / 2 + 1e-4)
    with pytest.raises(rise.FigureError, match="cycle 1: OUTP was not reset"):
        figures(rise, tmp_path)


def test_four_rises_fail(rise, tmp_path):
    cycles_wave(tmp_path / "decision_wave.dat", WINNERS, rises=4)
    with pytest.raises(rise.FigureError, match="rose 4 and fell 4 times, expected 5"):
        figures(rise, tmp_path)


def test_garbled_line_fails(rise, tmp_path):
    path = tmp_path / "decision_wave.dat"
    cycles_wave(path, WINNERS)
    lines = path.read_text().splitlines()
    words = lines[7].split()
    words[3] = "1.2.0"
    lines[7] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(rise.FigureError, match="not a number"):
        figures(rise, tmp_path)


def test_missing_wave_fails(rise, tmp_path):
    with pytest.raises(rise.FigureError, match="no file"):
        figures(rise, tmp_path)


def test_script_prints_figures_and_names_an_unsettled_cycle(rise, tmp_path, monkeypatch, capsys):
    winners = list(WINNERS)
    winners[4] = [(0.0, 0.0), (340e-12, VDD / 2), (640e-12, 1.0)]
    cycles_wave(tmp_path / "decision_wave.dat", winners)
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert rise.main(["decision_rise_post.py", str(tmp_path)]) == 0
    printed = capsys.readouterr()
    assert re.search(r"^delay_ps = 340$", printed.out, re.M)
    assert re.search(r"^settled_ps = 2000$", printed.out, re.M)
    assert "cycle 5 had not settled" in printed.err


def test_script_fails_without_a_run(rise, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert rise.main(["decision_rise_post.py", str(tmp_path / "none")]) == 1
    assert "no run folder" in capsys.readouterr().err


def test_script_fails_without_the_supply(rise, tmp_path, monkeypatch, capsys):
    cycles_wave(tmp_path / "decision_wave.dat", WINNERS)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert rise.main(["decision_rise_post.py", str(tmp_path)]) == 1
    assert "SIGNOFF_VDD is not set" in capsys.readouterr().err
