from rastel import mos, tech
from rastel.mos import FingerRow, Slot


def small_row(w=420, l=350):
    return FingerRow("nfet_01v8_lvt", w, l, [Slot("M", 2, "G", "S", "D")], "VSS")


def test_columns_meet_diffusion_and_poly_rules():
    assert mos.END_COLUMN >= tech.DIFF_PAST_GATE
    assert mos.INNER_COLUMN >= tech.POLY_SPACE
    assert mos.INNER_COLUMN >= tech.LICON + 2 * tech.LICON_TO_GATE
    assert mos.END_COLUMN - tech.LICON - tech.LICON_TO_GATE >= tech.DIFF_ENCLOSE_LICON_ONE_SIDE


def test_gate_pad_meets_contact_rules():
    for device in tech.DEVICES.values():
        assert device.min_l >= tech.LICON + 2 * tech.POLY_ENCLOSE_LICON
    row = small_row()
    pad0, pad1 = row.gate_pad_y()
    assert pad0 - row.w >= tech.POLY_LICON_TO_DIFF
    li_height = row.height_above() - (pad0 - tech.LI_ENCLOSE_LICON_ONE_SIDE)
    assert li_height * tech.LI_WIDTH >= tech.LI_MIN_AREA
    sd_li_top = row.w - mos.SD_CONTACT_Y0 + mos.LI_PAST_CONTACT
    assert pad0 - tech.LI_ENCLOSE_LICON_ONE_SIDE - sd_li_top >= tech.LI_SPACE


def test_metal_pitches_meet_spacing_rules():
    assert mos.STRIP >= tech.M1_WIDTH
    assert mos.JUMPER_GAP >= tech.M1_SPACE
    assert mos.JUMPER_PITCH - tech.VIA1 >= tech.M1_SPACE
    assert mos.TRACK_PITCH - mos.TRACK >= tech.M2_SPACE
    assert mos.TRACK >= tech.M2_WIDTH
    pitch = mos.INNER_COLUMN + 350
    assert pitch - mos.STRIP >= tech.M1_SPACE


def test_ring_meets_tap_rules():
    assert tech.RING_WIDTH >= tech.LICON + 2 * tech.TAP_ENCLOSE_LICON
    assert tech.RING_WIDTH >= tech.VIA1
    assert tech.RING_CLEARANCE >= tech.NWELL_ENCLOSE_DIFF
    assert tech.RING_CLEARANCE >= tech.DIFF_ENCLOSE_LICON


def test_shortest_gate_stub_meets_metal1_area():
    row = small_row()
    pad0, _ = row.gate_pad_y()
    bottom = pad0 - tech.M1_ENCLOSE_MCON_ONE_SIDE
    top = row.height_above() + mos.GROUP_GAP + mos.TRACK + tech.VIA1_EXTRA_ONE_SIDE
    assert (top - bottom) * mos.STRIP >= tech.M1_MIN_AREA


def test_grid():
    assert tech.snap(0.0027 * 1000) == 5
    assert tech.um(0.753) == 755
    assert tech.um(0.42) == 420
