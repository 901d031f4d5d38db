from pathlib import Path

from northrail import divider

SCHEMATIC = Path(__file__).resolve().parent.parent / "ip" / "nr_divider.spice"


def string_units():
    """The string's resistors as (upper node, lower node), from vout down."""
    units = []
    for line in SCHEMATIC.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("xr") and words[-3].endswith("res_high_po"):
            units.append((words[1], words[2]))
    return units


def test_schematic_taps_sit_where_the_drawn_divider_puts_them():
    # LVS merges the series units and does not compare resistor bodies, so a tap one unit off
    # in the schematic still matches the layout; this compares the schematic with the tap plan
    units = string_units()
    assert len(units) == divider.UNITS
    nodes = [units[0][0]] + [lower for _, lower in units]
    assert nodes[0] == "vout" and nodes[-1] == "vss"
    for code in range(divider.CODES):
        assert nodes.index(f"tap{code}") == divider.UNITS - divider.units_below(code)
