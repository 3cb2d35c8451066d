import sys

import pytest

from rastel.blocks import gated_comparator as block
from rastel.blocks.gated_comparator import Size, Sizes

SIZES = dict(tail=Size(1.0, 0.35, 4), pair=Size(1.0, 0.35, 8), latch_n=Size(1.0, 0.35, 2),
             latch_p=Size(0.42, 0.35, 2), reset=Size(0.42, 0.35, 1))


def reset_devices(sizes):
    return [device["name"] for device in block.subcells(sizes)["reset_switches"].specs]


def test_precharged_core_keeps_its_pq_switches():
    assert reset_devices(Sizes(**SIZES)) == ["RP", "EPQ", "RQ", "RN", "EOUT", "RO"]


def test_core_without_precharge_keeps_only_the_equaliser_on_pq():
    cells = block.subcells(Sizes(**SIZES, pq_reset="none"))
    assert [device["name"] for device in cells["reset_switches"].specs] == ["EPQ", "RN", "EOUT", "RO"]
    assert set(cells) == set(block.ROLES)


def test_nmos_reset_adds_an_inverter_and_nmos_switches():
    cells = block.subcells(Sizes(**SIZES, pq_reset="nmos"))
    assert set(cells) - set(block.ROLES) == {"clock_inverter_n", "clock_inverter_p", "reset_switches_n"}
    switches = cells["reset_switches_n"]
    assert switches.rows[0].device_type == "nfet_01v8_lvt"
    assert {(d["d"], d["g"], d["s"]) for d in switches.specs} == {("P", "CLKB", "VDD"), ("Q", "CLKB", "VDD")}
    nets = {i.name: i.nets for i in block.instances(cells)}
    assert nets["xinvn"] == {"D": "CLKB", "G": "CLK", "VSS": "VSS"}
    assert nets["xinvp"] == {"D": "CLKB", "G": "CLK", "VDD": "VDD"}


def test_pair_body_on_tail_stands_in_a_deep_nwell():
    cells = block.subcells(Sizes(**SIZES, pq_reset="none", pair_body="TAIL"))
    assert cells["diff_pair_n"].ring_kind == "dnw"
    nets = {i.name: i.nets for i in block.instances(cells)}["xpair"]
    assert nets["VPW"] == "TAIL" and nets["VDNW"] == "VDD" and "VSS" not in nets


@pytest.mark.parametrize("field, value", [("pq_reset", "nokit"), ("pq_reset", "PMOS"), ("pair_body", "VDD")])
def test_unknown_topology_is_refused(field, value):
    with pytest.raises(ValueError, match=field):
        block.subcells(Sizes(**SIZES, **{field: value}))


def test_wiring_allowance_by_default(sizing):
    cells = block.subcells(Sizes(**SIZES))
    assert sizing.wiring_of({}, cells) == {"P": 4.0, "Q": 4.0, "OUTP": 4.0, "OUTN": 4.0, "CLK": 5.0, "TAIL": 2.0}
    assert sizing.wiring_of({"wiring": False}, cells) == {}


def test_clkb_is_loaded_only_where_it_exists(sizing):
    assert "CLKB" in sizing.wiring_of({}, block.subcells(Sizes(**SIZES, pq_reset="nmos")))
    assert "CLKB" not in sizing.wiring_of({}, block.subcells(Sizes(**SIZES, pq_reset="none")))


def test_well_of_an_isolated_pair_is_counted_on_tail(sizing):
    cells = block.subcells(Sizes(**SIZES, pq_reset="none", pair_body="TAIL"))
    area = sizing.well_area(cells)
    x0, y0, x1, y1 = cells["diff_pair_n"].layout().bbox(["dnwell"])
    assert area == pytest.approx((x1 - x0) * (y1 - y0) / 1e6)
    assert 50 < area < 1000
    assert sizing.wiring_of({}, cells)["TAIL"] == pytest.approx(2.0 + 0.12 * area, abs=1e-3)
    assert sizing.well_area(block.subcells(Sizes(**SIZES))) == 0.0


def test_wiring_is_written_inside_the_block(sizing, tmp_path):
    netlist = tmp_path / "gated_comparator.spice"
    netlist.write_text(".subckt other A B\nR1 A B 1\n.ends\n.subckt gated_comparator INP INN CLK OUTP OUTN VDD VSS\n"
                       "xtail TAIL CLK VSS tail_switch\n.ends\n.subckt tail_switch D G VSS\n.ends\n")
    sizing.add_wiring(netlist, {"P": 4.0, "CLK": 5.0})
    lines = netlist.read_text().splitlines()
    top = lines[lines.index(".subckt gated_comparator INP INN CLK OUTP OUTN VDD VSS"):]
    assert top[1:4] == ["xtail TAIL CLK VSS tail_switch", "CWIRE_CLK CLK VSS 5.0f", "CWIRE_P P VSS 4.0f"]
    assert top[4] == ".ends"
    assert sum(line.startswith("CWIRE") for line in lines) == 2


def test_wiring_without_the_block_fails(sizing, tmp_path):
    netlist = tmp_path / "gated_comparator.spice"
    netlist.write_text(".subckt tail_switch D G VSS\n.ends\n")
    with pytest.raises(SystemExit, match="no subcircuit gated_comparator"):
        sizing.add_wiring(netlist, {"P": 4.0})


def test_energy_phases_add_up_to_the_bench_energy(sizing, tmp_path):
    post = sys.modules["post"]
    # a clock of four cycles, a supply current that is 1 uA in evaluation and 3 uA in reset, no clock current
    period, rows = 4e-9, []
    steps = 400
    for k in range(5 * steps + 1):
        t = k * 4 * period / (4 * steps) if k <= 4 * steps else 4 * period + (k - 4 * steps) * 1e-12
        phase = (t % period) / period
        clock = 1.2 if 0.5 <= phase < 1.0 else 0.0
        supply = 1e-6 if clock else 3e-6
        rows.append((t, clock, supply))
    text = "".join(f"{t:.6e} {c} {t:.6e} 1.2 {t:.6e} 1.2 {t:.6e} {s:.6e} {t:.6e} 0\n" for t, c, s in rows)
    (tmp_path / "decision_wave.dat").write_text(text)
    phases = sizing.energy_phases(tmp_path)
    assert phases["evaluation_fj"] == pytest.approx(1.2 * 1e-6 * 2e-9 * 1e15, rel=0.02)
    assert phases["reset_fj"] == pytest.approx(1.2 * 3e-6 * 2e-9 * 1e15, rel=0.02)
    assert phases["clk_fj"] == 0


def test_energy_phases_without_a_wave_fail(sizing, tmp_path):
    post = sys.modules["post"]
    with pytest.raises(post.FigureError, match="no file"):
        sizing.energy_phases(tmp_path)


PRINTED = """decision ss_m40: vp=0.0054895..1.1866, vn=0.004064..1.179, delay_ps=751.39, energy_fj=82.132, aperture_ps=287.11
decision ff_85: vp=1e-05..1.2, delay_ps=4.0e+02, settled_ps=617, energy_fj=127.8
offset ss_m40 mismatch: vp=0.0001..1.199(sigma 0.54), offset_mv=-6.125..5.625(sigma 2.64)
row offset_sigma, met on the schematic: 2.642107 mV (at most 10) at ss_m40, sigma of 40 samples
"""


def test_printed_figures_are_read_and_ranges_left_out(sizing, tmp_path):
    figures, _ = sizing.figures_of(PRINTED, "decision", ["ss_m40", "ff_85"], tmp_path)
    assert figures["ss_m40"] == {"delay_ps": 751.39, "energy_fj": 82.132, "aperture_ps": 287.11}
    assert figures["ff_85"] == {"delay_ps": 400.0, "settled_ps": 617.0, "energy_fj": 127.8}


def test_a_corner_that_printed_nothing_reads_as_an_error(sizing, tmp_path):
    figures, _ = sizing.figures_of(PRINTED, "decision", ["ss_m40", "tt_85"], tmp_path)
    assert "error" in figures["tt_85"] and str(tmp_path) in figures["tt_85"]["error"]


def test_a_failed_post_reads_as_an_error(sizing, tmp_path):
    text = "offset ss_m40: the post of bench offset exited with 1: post.py offset: every step read the same way\n"
    figures, _ = sizing.figures_of(text, "offset", ["ss_m40"], tmp_path)
    assert figures["ss_m40"]["error"].startswith("the post of bench offset exited with 1")


def test_the_sigma_line_of_a_mismatch_run_is_read(sizing, tmp_path):
    _, sigma = sizing.figures_of(PRINTED, "offset", [], tmp_path)
    assert sigma == {"sigma_mv": 2.642107, "corner": "ss_m40", "samples": 40}
