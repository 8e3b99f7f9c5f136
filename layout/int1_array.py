# Integrator 1 capacitor array layout

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from ota1 import GAP, LEVEL_PITCH, ROOT, Block, Island, Row, channel  # noqa: E402

# Array rules, in um
UNIT_GAP = 2.7          # MIM edge to MIM edge
CHANNEL = 11.0          # between the two rows of units, for the plate straps
TOP_TAB = 3.0           # TopMetal1 tab from the MIM's left edge (top row) or right edge (bottom row)
TIE = 1.8               # dummy tie stack beyond the MIM edge
COLUMN_GAP = 3.0        # array to the switch rows

# Units in the two inner rows, left to right. Each p unit sits point-symmetric to its n partner, so
# every DWA element (p and n unit together) has its centroid in the middle of the array.
PLAN = {"top": ["XCSP0", "XCSN1", "XCSP2"], "bottom": ["XCSN2", "XCSP1", "XCSN0"]}

# Metal2 height of each plate net in the channel, point-symmetric like the units. A vss strap runs
# between every two, because plate straps side by side over the array's width coupled 7.6 fF from
# topp to topn and 10.9 fF from botp2 to topp.
LEVELS = {"botp0": 4.2, "botn1": 3.0, "botp2": 1.8, "topp": 0.6,
          "topn": -0.6, "botn2": -1.8, "botp1": -3.0, "botn0": -4.2}
SHIELDS = [3.6, 2.4, 1.2, 0.0, -1.2, -2.4, -3.6]


def sides():
    """Device and net names of the two halves; the p half is drawn left of the array."""
    return [
        dict(sign=-1, side="p", top="topp", bottom="botp{}", input="inp", sum="sumn", integrating="XCIP",
             reset="XMRP", transfer="XMTP", gate="XTP{}", pmos="XDP{}H", nmos="XDP{}L"),
        dict(sign=1, side="n", top="topn", bottom="botn{}", input="inn", sum="sump", integrating="XCIN",
             reset="XMRN", transfer="XMTN", gate="XTN{}", pmos="XDN{}L", nmos="XDN{}H"),
    ]


def stack(block, x, y, top_layer):
    """A via stack from Metal2 up to top_layer, with pads on Metal3 and Metal4 for their minimum area."""
    block.via(x, y, "Metal2", top_layer)
    for layer in ("Metal3", "Metal4"):
        block.box(layer, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def units(block):
    """The six units between dummies, each plate brought to its level in the channel."""
    unit = block.devices["XCSP0"].w
    pitch = unit + UNIT_GAP
    width = 5 * unit + 4 * UNIT_GAP
    left = -width / 2
    rows = {"dummy_top": CHANNEL / 2 + unit + UNIT_GAP, "top": CHANNEL / 2,
            "bottom": -CHANNEL / 2 - unit, "dummy_bottom": -CHANNEL / 2 - 2 * unit - UNIT_GAP}
    cell = {"w": f"{unit:g}u", "l": f"{unit:g}u"}

    # draw the inner units and bring their plates into the channel
    for row in ("top", "bottom"):
        y = rows[row]
        for column, name in enumerate(PLAN[row], start=1):
            x = left + column * pitch
            block.use(name)
            block.pcell("cmim", cell, x, y)
            top_net, bottom_net = block.devices[name].nets
            sign = -1 if row == "top" else 1
            edge = y if row == "top" else y + unit
            exit_x = left - 0.5 if top_net == "topp" else left + width + 0.5

            # top plate: TopMetal1 tab from inside the plate
            tab = x + TOP_TAB if row == "top" else x + unit - TOP_TAB
            level = LEVELS[top_net]
            block.box("TopMetal1", tab - 0.82, edge - sign * 1.5, tab + 0.82, level + sign * 0.82)
            stack(block, tab, level, "TopMetal1")
            block.strap(top_net, level, tab, exit_x, "array")

            # bottom plate: Metal5 tab from the middle of its edge
            middle = x + unit / 2
            level = LEVELS[bottom_net]
            block.box("Metal5", middle - 0.3, edge, middle + 0.3, level + sign * 0.31)
            stack(block, middle, level, "Metal5")
            block.strap(bottom_net, level, middle, exit_x, "array")

    # dummies: a Metal5 ring on vss, each top plate tied to its own bottom plate
    places = [(column, row) for row in ("dummy_top", "dummy_bottom") for column in range(5)]
    places += [(column, row) for row in ("top", "bottom") for column in (0, 4)]
    for column, row in places:
        x, y = left + column * pitch, rows[row]
        block.pcell("cmim", cell, x, y)
        if row.startswith("dummy"):
            outward = (0, 1) if row == "dummy_top" else (0, -1)
        else:
            outward = (-1, 0) if column == 0 else (1, 0)
        tie(block, x, y, unit, outward)
    for row in ("dummy_top", "dummy_bottom"):
        y = rows[row] + unit / 2
        for column in range(4):
            x = left + column * pitch + unit
            block.box("Metal5", x, y - 1.0, x + UNIT_GAP, y + 1.0)
    for column in (0, 4):
        x = left + column * pitch + unit / 2
        block.box("Metal5", x - 1.0, rows["dummy_bottom"] + unit, x + 1.0, rows["dummy_top"])

    # shields between the plate straps, tied to the ring at both ends
    ends = (left + unit / 2, left + 4 * pitch + unit / 2)
    for level in SHIELDS:
        for x in ends:
            stack(block, x, level, "Metal5")
        block.strap("vss", level, *ends, "shield")
    for side, x, level in (("p", ends[0], SHIELDS[0]), ("n", ends[1], SHIELDS[-1])):
        block.strap("vss", level, x, x, f"ring_{side}")
    return left, width, rows


def tie(block, x, y, unit, outward):
    """Join a dummy's top plate to its bottom plate beyond the MIM edge on the given side."""
    dx, dy = outward
    centre_x, centre_y = x + unit / 2, y + unit / 2
    reach = unit / 2 + TIE
    tx, ty = centre_x + dx * reach, centre_y + dy * reach
    inner_x, inner_y = centre_x + dx * (unit / 2 - 1.5), centre_y + dy * (unit / 2 - 1.5)
    block.box("TopMetal1", min(tx, inner_x) - 0.82, min(ty, inner_y) - 0.82, max(tx, inner_x) + 0.82, max(ty, inner_y) + 0.82)
    edge_x, edge_y = centre_x + dx * unit / 2, centre_y + dy * unit / 2
    block.box("Metal5", min(tx, edge_x) - 0.5, min(ty, edge_y) - 0.5, max(tx, edge_x) + 0.5, max(ty, edge_y) + 0.5)
    block.via(tx, ty, "Metal5", "TopMetal1")


def integrating(block, names, x_edge):
    """The integrating capacitor left (sign -1) or right of x_edge, its plates brought out on the side facing the array."""
    name, sign = names["integrating"], names["sign"]
    device = block.devices[name]
    block.use(name)
    left = x_edge - device.w if sign < 0 else x_edge
    bottom = -device.l / 2
    block.pcell("cmim", {"w": f"{device.w:g}u", "l": f"{device.l:g}u"}, left, bottom)
    top_net, bottom_net = device.nets

    # bottom plate: a stack on its Metal5 edge
    y = bottom + device.l / 2 - 6.0
    x = x_edge - sign * 0.3
    stack(block, x, y, "Metal5")
    block.strap(bottom_net, y, x, x, name, fixed=True)

    # top plate: a TopMetal1 tab out to a stack
    y = bottom + device.l / 2 + 6.0
    x = x_edge - sign * 2.18
    block.box("TopMetal1", x_edge + sign * 1.5, y - 0.82, x - sign * 0.82, y + 0.82)
    stack(block, x, y, "TopMetal1")
    block.strap(top_net, y, x, x, name, fixed=True)
    return x


def switch_rows(block, names):
    """Switch rows of one half: top-plate reset and transfer, DAC units and input gates."""
    side, top, inp = names["side"], names["top"], names["input"]
    bottom = [names["bottom"].format(k) for k in range(3)]
    pmos = [names["pmos"].format(k) for k in range(3)]
    nmos = [names["nmos"].format(k) for k in range(3)]
    gates = [names["gate"].format(k) for k in range(3)]
    reset, transfer = names["reset"], names["transfer"]
    rows = {}

    # reset and transfer share the top plate's stripes
    rows["plate"] = Row(block, f"plate_{side}", [Island([reset] + [transfer] * 4 + [reset], "refn")], "vss",
                        sides={"p2": "top"}, slots=["refn", top, names["sum"], "vss"])

    # DAC switches, the pmos to refp and the nmos to refn
    rows["dac_pmos"] = Row(block, f"dac_pmos_{side}", [Island([d for d in pmos for _ in range(2)], "refp")], "vdd",
                           body_slot=False, slots=bottom + ["refp"])
    rows["dac_nmos"] = Row(block, f"dac_nmos_{side}", [Island(nmos[:2], bottom[0]), Island(nmos[2:], "refn")], "vss",
                           body_slot=False, slots=bottom + ["refn"])

    # input transmission gates, nmos over pmos across a channel
    rows["gate_n"] = Row(block, f"gate_n_{side}", [Island([g + "N" for g in gates[:2]], bottom[0]), Island([gates[2] + "N"], inp)],
                         "vss", sides={"p1d": "top"}, dummies=False, straps=False)
    rows["gate_p"] = Row(block, f"gate_p_{side}", [Island([g + "P" for g in gates[:2]], bottom[0]), Island([gates[2] + "P"], inp)],
                         "vdd", dummies=False, straps=False)
    return rows


GATE_CHANNEL = 0.9 + 3 * LEVEL_PITCH


def place_rows(block, names, rows, x):
    """Rows above the channel band: plate switches, then the pmos DAC switches; below it the nmos
    DAC switches and the input gates."""
    band = 4.7
    plate, dac_pmos = rows["plate"], rows["dac_pmos"]
    plate.place(x, band + plate.below)
    dac_pmos.place(x, plate.y + plate.height + plate.above + GAP + dac_pmos.below)
    y = rows["dac_nmos"].place_under(x, -band) - GAP
    gate_n, gate_p = rows["gate_n"], rows["gate_p"]
    gate_n.place_under(x, y)
    gate_p.place(x, gate_n.y - GATE_CHANNEL - gate_p.w)
    side = names["side"]
    bottom = [names["bottom"].format(k) for k in range(3)]
    channel(block, f"gate_channel_{side}", gate_n, gate_p, [bottom[0], names["input"], bottom[1], bottom[2]])
    return gate_p.y - gate_p.below


def wiring(block, names, rows, x_centre, x_sum):
    """Metal3 trunks of one half; returns the x of the trunks that the bridges join."""
    sign, side, top = names["sign"], names["side"], names["top"]
    bottom = [names["bottom"].format(k) for k in range(3)]
    trunk = block.trunk
    inner = max(r.width for r in rows.values()) / 2 + 0.9
    toward, away = x_centre - sign * inner, x_centre + sign * inner
    near_end, far_end = ("right", "left") if sign < 0 else ("left", "right")

    def at(offset):
        return x_centre + sign * offset

    def ends(row, end):
        return f"{row}_{side}:{end}"

    # plates and references, over the rows
    trunk(top, at(-1.2), ["array", f"plate_{side}"])
    trunk(names["sum"], x_sum, [names["integrating"], f"plate_{side}"])
    for k, net in enumerate(bottom):
        trunk(net, at(-0.4 + 0.8 * k), ["array", f"dac_pmos_{side}", f"dac_nmos_{side}", f"gate_channel_{side}"])
    trunk("refn", at(2.0), [f"plate_{side}", f"dac_nmos_{side}"])
    trunk("refp", at(2.8), [f"dac_pmos_{side}"])

    # supplies at both ends of the rows, the ring on the side of the array
    trunk("vss", toward, [f"ring_{side}", f"plate_{side}", ends("dac_nmos", near_end), ends("gate_n", near_end)])
    trunk("vss", away, [f"plate_{side}", ends("dac_nmos", far_end), ends("gate_n", far_end)])
    trunk("vdd", toward + sign * 0.6, [ends("dac_pmos", near_end), ends("gate_p", near_end)])
    trunk("vdd", away + sign * 0.6, [ends("dac_pmos", far_end), ends("gate_p", far_end)])

    # clocks beyond the rows
    clocks = {"p1": f"plate_{side}", "p2": f"plate_{side}", "p1d": f"gate_n_{side}", "p1db": f"gate_p_{side}"}
    xs = {"refn": at(2.0), "refp": at(2.8), "vss": away, "vdd": away + sign * 0.6}
    for n, (net, owner) in enumerate(clocks.items()):
        xs[net] = away + sign * (1.2 + 0.6 * n)
        trunk(net, xs[net], [owner])
    return xs


def main():
    block = Block("int1_array", ROOT / "design" / "int1_array.sp")
    left, width, _ = units(block)
    halves = sides()
    rows = {half["side"]: switch_rows(block, half) for half in halves}
    column = max(r.width for r in rows["p"].values())
    ends = {}
    for half in halves:
        sign, side = half["sign"], half["side"]
        x_centre = sign * (width / 2 + COLUMN_GAP + column / 2 + 2.0)
        place_rows(block, half, rows[side], x_centre)
        x_edge = sign * (width / 2 + COLUMN_GAP + column + 9.0)
        x_sum = integrating(block, half, x_edge)
        ends[side] = wiring(block, half, rows[side], x_centre, x_sum)

    # bridges under the array between the two halves
    y = -(CHANNEL / 2 + 2 * block.devices["XCSP0"].w + UNIT_GAP) - TIE - 2.5
    for n, net in enumerate(("refn", "refp", "vss", "vdd", "p1", "p2", "p1d", "p1db")):
        block.bridge(net, y - n * LEVEL_PITCH, ends["p"][net], ends["n"][net])
    block.finish()
    block.write(Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "layout" / "int1_array.gds")


if __name__ == "__main__":
    main()
