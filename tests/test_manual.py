from rastel.catalogue import CELLS, cell


def table_rows():
    """The two tables of the manual's signed-off cells, written from the catalogue."""
    cells, gates = [], []
    for name in CELLS:
        primitive = cell(name)
        rows = primitive.rows
        first = rows[0]
        ports = " ".join(pin.name for pin in primitive.pins())
        own = [d for d in primitive.devices() if not d.name.startswith("DUMMY")]
        fingers = ", ".join(f"{d.name} {d.m}" for d in own)
        cells.append(f"| `{name}` | `{type(primitive).__name__}` | {first.device_type} | {first.w / 1000:g} um "
                     f"| {first.l / 1000:g} um | {fingers} | {len(rows)} | {primitive.ring_kind} | `{ports}` |")
        orders = [" ".join("d" if device is None else device for _, device in row.gates) for row in rows]
        gates.append(f"| `{name}` | {orders[0]} | {orders[1] if len(orders) > 1 else ''} |")
    return cells, gates


def test_manual_tables_follow_the_catalogue(repository):
    manual = (repository / "doc" / "primitives.md").read_text().splitlines()
    cells, gates = table_rows()
    missing = [row for row in cells + gates if row not in manual]
    assert not missing, "\n".join(missing)
