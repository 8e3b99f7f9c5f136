# OTA1 layout

import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
os.environ.setdefault("KLAYOUT_PATH", str(KIT))
sys.path += [str(KIT / "python"), str(KIT / "python" / "pycell4klayout-api" / "source" / "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the library SG13_dev)

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
}
LABEL = 25

# Row rules, in um
SD = 0.30           # source/drain stripe of a PCell transistor
POLY_GAP = 0.04     # stripe to gate
ISLAND_GAP = 0.40
TAP_GAP = 0.60
TAP_WIDTH = 1.00
SLOT_START = 0.20   # M2 straps over a row
SLOT_PITCH = 0.52
STRAP = 0.30        # M2 strap height, M3 trunk width
BAR_NEAR, BAR_FAR = 0.36, 0.76
LEVEL_PITCH = 0.52


def snap(value):
    return round(value / 0.005) * 0.005


def microns(text):
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3}
    match = re.fullmatch(r"([\d.]+)([unm]?)", text)
    return float(match[1]) * scale.get(match[2], 1e6)


@dataclass
class Device:
    name: str
    model: str
    nets: list
    w: float
    l: float
    ng: int

    @property
    def finger(self):
        return self.w / self.ng

    def other(self, net):
        """The source/drain terminal that is not net."""
        drain, _, source, _ = self.nets
        if net == drain:
            return source
        if net == source:
            return drain
        return None


def read_netlist(path, name="ota1"):
    """Ports and devices of a subcircuit, with sizes in um. Wire loads are skipped."""
    text = re.sub(r"\n\+", " ", path.read_text())
    match = re.search(rf"(?ms)^\.subckt {name} ([^\n]*)\n(.*?)^\.ends", text)
    devices = {}
    for line in match[2].splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        values = dict(word.split("=") for word in words if "=" in word)
        nodes = [word for word in words[1:] if "=" not in word]
        model = nodes.pop()
        if model == "cparasitic":
            continue
        devices[words[0]] = Device(words[0], model, nodes, microns(values["w"]), microns(values["l"]), int(values.get("ng", 1)))
    return match[1].split(), devices


@dataclass
class Strap:
    net: str
    y: float
    x1: float
    x2: float
    owner: str
    fixed: bool = False


@dataclass
class Trunk:
    net: str
    x: float
    owners: list
    reach: list = field(default_factory=list)
    y1: float = 0.0
    y2: float = 0.0


@dataclass
class Bridge:
    net: str
    y: float
    x1: float
    x2: float


class Block:
    def __init__(self, name, netlist):
        self.ports, self.devices = read_netlist(netlist, name)
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.variants = {}
        self.straps = []
        self.trunks = []
        self.bridges = []
        self.labels = []
        self.fingers = {}
        self.probes = []

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.top.shapes(index).insert(db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))

    def pcell(self, name, params, x, y, rotate=0):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            self.variants[key] = self.layout.create_cell(name, "SG13_dev", params)
            if self.variants[key] is None:
                raise RuntimeError(f"SG13_dev has no PCell {name}")
        where = db.DCplxTrans(1, rotate, False, snap(x), snap(y))
        self.top.insert(db.DCellInstArray(self.variants[key].cell_index(), where))
        return self.variants[key]

    def via(self, x, y, bottom, top, rotate=0):
        self.pcell("via_stack", {"b_layer": bottom, "t_layer": top, "vn_columns": 1, "vn_rows": 1,
                                 "vt1_columns": 1, "vt1_rows": 1}, x, y, rotate)

    def label(self, net, layer, x, y):
        index = self.layout.layer(LAYERS[layer][0], LABEL)
        self.top.shapes(index).insert(db.DText(net, db.DTrans(snap(x), snap(y))))
        self.labels.append(net)

    def strap(self, net, y, x1, x2, owner, fixed=False):
        self.straps.append(Strap(net, snap(y), snap(min(x1, x2)), snap(max(x1, x2)), owner, fixed))

    def trunk(self, net, x, owners, reach=()):
        self.trunks.append(Trunk(net, snap(x), list(owners), [snap(y) for y in reach]))

    def bridge(self, net, y, x1, x2):
        """A Metal4 link at y between the trunks of net at x1 and x2."""
        ends = [t for t in self.trunks if t.net == net and snap(t.x) in (snap(x1), snap(x2))]
        if len({t.x for t in ends}) != 2:
            raise ValueError(f"bridge of {net} at y {y} needs trunks at x {x1} and {x2}")
        for trunk in ends:
            trunk.reach.append(snap(y))
        self.bridges.append(Bridge(net, snap(y), snap(min(x1, x2)), snap(max(x1, x2))))

    def use(self, *names):
        for name in names:
            self.fingers[name] = self.fingers.get(name, 0) + self.devices[name].ng

    def finish(self):
        """Extend the straps to their trunks, check that no two nets meet, and draw M2 and M3."""
        for trunk in self.trunks:
            hits = [strap for strap in self.straps if strap.net == trunk.net and strap.owner in trunk.owners]
            if len({strap.owner for strap in hits}) < len(trunk.owners) or len(hits) + len(trunk.reach) < 2:
                raise ValueError(f"trunk {trunk.net} at x {trunk.x} does not meet all of {trunk.owners}")
            for strap in hits:
                if not strap.x1 <= trunk.x <= strap.x2:
                    if strap.fixed:
                        raise ValueError(f"trunk {trunk.net} at x {trunk.x} misses the fixed strap of {strap.owner}")
                    strap.x1, strap.x2 = min(strap.x1, trunk.x - STRAP / 2), max(strap.x2, trunk.x + STRAP / 2)
                self.via(trunk.x, strap.y, "Metal2", "Metal3")
            ys = [strap.y for strap in hits] + trunk.reach
            self.box("Metal3", trunk.x - STRAP / 2, min(ys) - 0.15, trunk.x + STRAP / 2, max(ys) + 0.15)
            trunk.y1, trunk.y2 = min(ys) - 0.15, max(ys) + 0.15
        for strap in self.straps:
            if strap.x2 - strap.x1 < 0.3:
                middle = (strap.x1 + strap.x2) / 2
                strap.x1, strap.x2 = middle - 0.15, middle + 0.15
            self.box("Metal2", strap.x1 - 0.145, strap.y - STRAP / 2, strap.x2 + 0.145, strap.y + STRAP / 2)
        self._check(self.straps, lambda s: (s.x1 - 0.145, s.y - STRAP / 2, s.x2 + 0.145, s.y + STRAP / 2), "M2 straps")
        self._check(self.trunks, lambda t: (t.x - STRAP / 2, t.y1, t.x + STRAP / 2, t.y2), "M3 trunks")
        for bridge in self.bridges:
            self.box("Metal4", bridge.x1 - 0.15, bridge.y - STRAP / 2, bridge.x2 + 0.15, bridge.y + STRAP / 2)
            for x in (bridge.x1, bridge.x2):
                self.via(x, bridge.y, "Metal3", "Metal4")
        self._check(self.bridges, lambda b: (b.x1 - 0.15, b.y - STRAP / 2, b.x2 + 0.15, b.y + STRAP / 2), "M4 bridges")
        for net in self.ports + self.probes:
            trunk = next((t for t in self.trunks if t.net == net), None)
            if trunk:
                self.label(net, "Metal3", trunk.x, (trunk.y1 + trunk.y2) / 2)
            else:
                strap = next(s for s in self.straps if s.net == net)
                self.label(net, "Metal2", (strap.x1 + strap.x2) / 2, strap.y)
        wrong = [f"{name} ({self.fingers.get(name, 0)} of {device.ng})" for name, device in self.devices.items()
                 if self.fingers.get(name, 0) != device.ng]
        if wrong:
            raise ValueError(f"fingers drawn differ from the netlist: {' '.join(wrong)}")
        unlabelled = [port for port in self.ports if port not in self.labels]
        if unlabelled:
            raise ValueError(f"ports without a label: {' '.join(unlabelled)}")

    @staticmethod
    def _check(items, extent, what):
        boxes = [(item.net, extent(item)) for item in items]
        for n, (net, (x1, y1, x2, y2)) in enumerate(boxes):
            for other, (u1, v1, u2, v2) in boxes[n + 1:]:
                if net != other and x1 < u2 + 0.21 and u1 < x2 + 0.21 and y1 < v2 + 0.21 and v1 < y2 + 0.21:
                    raise ValueError(f"{what} of {net} and {other} meet near ({x1:.2f}, {y1:.2f})")

    def write(self, path):
        path.parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.write_context_info = False
        self.layout.write(str(path), options)


# Rows of transistors

@dataclass
class Island:
    devices: list
    first: str = ""
    w: float = 0.0


@dataclass
class Stripe:
    x: float
    net: str
    w: float        # height of its island


@dataclass
class Finger:
    x: float        # centre of the gate
    net: str        # gate net
    side: str       # "bottom" or "top" bar, "" for a dummy
    w: float        # height of its island


class Row:
    """Transistors of one kind, width and length, in islands of shared diffusion between dummies and taps.

    Source and drain nets are strapped on Metal2 over the active area (straps=True), gates are joined
    by poly bars below or above the row with Metal2 levels on them."""

    def __init__(self, block, name, islands, body, sides=None, dummies=True, straps=True, slots=(), body_slot=True):
        self.block, self.name, self.body, self.straps, self.body_slot = block, name, body, straps, body_slot
        taps = [n for n, island in enumerate(islands) if island == "tap"]
        islands = [island for island in islands if island != "tap"]
        devices = [block.devices[device] for island in islands for device in island.devices]
        self.kind = "pmos" if devices[0].model.endswith("pmos") else "nmos"
        self.l = devices[0].l
        if any(d.l != self.l or d.model != devices[0].model for d in devices):
            raise ValueError(f"row {name} mixes lengths or models")
        for island in islands:
            widths = {round(block.devices[d].finger, 4) for d in island.devices}
            if len(widths) > 1:
                raise ValueError(f"row {name}: the island {island.devices} mixes finger widths")
            island.w = widths.pop()
        self.w = max(island.w for island in islands)
        for device in devices:
            block.fingers[device.name] = block.fingers.get(device.name, 0) + 1
        self.pitch = self.l + 2 * POLY_GAP + SD
        self.sides = sides or {}
        self.slots = list(slots)

        # lay the parts out from x = 0
        parts, x = [], 0.0
        ends = [("dummy", Island([None], w=self.w))] if dummies else []
        middle = [("island", island) for island in islands]
        for n in reversed(taps):
            middle.insert(n, ("tap", None))
        order = [("tap", None)] + ends + middle + ends[::-1] + [("tap", None)]
        for n, (kind, island) in enumerate(order):
            if n:
                x += TAP_GAP if "tap" in (kind, order[n - 1][0]) else ISLAND_GAP
            width = TAP_WIDTH if kind == "tap" else len(island.devices) * self.pitch + SD
            parts.append((kind, island, x))
            x += width
        self.parts, self.width = parts, x
        self.tap_height = max(self.w, 1.0)
        self.height = max(self.w, self.tap_height)
        gates = [block.devices[d].nets[1] for island in islands for d in island.devices]
        self.nets = {side: list(dict.fromkeys(n for n in gates if self.sides.get(n, "bottom") == side)) for side in ("bottom", "top")}
        self.below = BAR_FAR + 0.15 + max(0, len(self.nets["bottom"]) - 1) * LEVEL_PITCH
        self.above = BAR_FAR + 0.15 + max(0, len(self.nets["top"]) - 1) * LEVEL_PITCH if self.nets["top"] else 0.31

    def chain(self, island):
        """The stripe nets of an island, left to right."""
        if island.devices == [None]:
            return [self.body, self.body]
        first = self.block.devices[island.devices[0]]
        for start in [island.first] if island.first else [first.nets[0], first.nets[2]]:
            nets = [start]
            for name in island.devices:
                nets.append(self.block.devices[name].other(nets[-1]))
                if nets[-1] is None:
                    break
            else:
                return nets
        raise ValueError(f"row {self.name}: the island {island.devices} does not chain")

    def place(self, x_centre, y):
        """Draw the row with its active area from y to y + w, centred on x_centre."""
        block, x0 = self.block, snap(x_centre - self.width / 2)
        self.x0, self.y = x0, y
        self.stripes, self.fingers, self.taps = [], [], []
        for kind, island, x in self.parts:
            x += x0
            if kind == "tap":
                block.pcell("ptap1" if self.kind == "nmos" else "ntap1", {"w": f"{TAP_WIDTH:g}u", "l": f"{self.tap_height:g}u"}, x, y)
                self.taps.append(x + TAP_WIDTH / 2)
                continue
            count = len(island.devices)
            block.pcell(self.kind, {"w": f"{round(island.w * count, 4):g}u", "l": f"{self.l:g}u", "ng": str(count)}, x, y)
            nets = self.chain(island)
            dummy = island.devices == [None]
            if dummy:
                # tie both stripes of a dummy to its tap on Metal1
                tap = x - TAP_GAP - TAP_WIDTH / 2 if x < x_centre else x + self.pitch + SD + TAP_GAP + TAP_WIDTH / 2
                block.box("Metal1", min(tap, x), y + self.w / 2 - 0.08, max(tap, x + self.pitch + SD), y + self.w / 2 + 0.08)
            if not dummy or self.body_slot:
                self.stripes += [Stripe(x + SD / 2 + n * self.pitch, net, island.w) for n, net in enumerate(nets)]
            for n, name in enumerate(island.devices):
                centre = x + SD + POLY_GAP + self.l / 2 + n * self.pitch
                if name is None:
                    self.fingers.append(Finger(centre, self.body, "", island.w))
                    self._dummy_gate(centre, x + SD / 2 if x < x_centre else x + SD / 2 + self.pitch)
                else:
                    net = self.block.devices[name].nets[1]
                    self.fingers.append(Finger(centre, net, self.sides.get(net, "bottom"), island.w))
        self.right = x0 + self.width
        if self.kind == "pmos":
            for left, right in zip(self.taps, self.taps[1:]):
                block.box("pSD", left + TAP_WIDTH / 2 + TAP_GAP - 0.18, y - 0.30, right - TAP_WIDTH / 2 - TAP_GAP + 0.18, y + self.w + 0.30)
            block.box("NWell", x0 - 0.24, y - 0.31, self.right + 0.24, y + max(self.w, self.tap_height) + 0.31)
        self._bars()
        if self.straps:
            self._straps()
        if not self.straps or not self.body_slot:
            for x, end in zip(self.taps, ("left", "right")):
                block.via(x, y + self.tap_height / 2, "Metal1", "Metal2", 90)
                block.strap(self.body, y + self.tap_height / 2, x - 0.3, x + 0.3, f"{self.name}:{end}")

    def _dummy_gate(self, centre, outer):
        """Tie a dummy's gate to its outer stripe below the row."""
        block, y = self.block, self.y
        half = max(self.l, 0.30) / 2
        block.box("GatPoly", centre - half, y - 0.66, centre + half, y - 0.18)
        block.box("GatPoly", centre - self.l / 2, y - 0.66, centre + self.l / 2, y)
        block.box("Cont", centre - 0.08, y - 0.59, centre + 0.08, y - 0.43)
        block.box("Metal1", min(outer - 0.08, centre - 0.13), y - 0.59, max(outer + 0.08, centre + 0.13), y - 0.43)
        block.box("Metal1", outer - 0.08, y - 0.59, outer + 0.08, y)

    def bar_y(self, side, level=0):
        """Centre of a gate bar (level 0) or of a Metal2 level further out."""
        near = (BAR_NEAR + BAR_FAR) / 2 + level * LEVEL_PITCH
        return self.y - near if side == "bottom" else self.y + self.w + near

    def _bars(self):
        block = self.block
        for side in ("bottom", "top"):
            fingers = [f for f in self.fingers if f.side == side]
            runs = []
            for finger in fingers:
                if runs and runs[-1][-1].net == finger.net:
                    runs[-1].append(finger)
                else:
                    runs.append([finger])
            nets = self.nets[side]
            sign = -1 if side == "bottom" else 1
            edge = self.y if side == "bottom" else self.y + self.w
            near, far = edge + sign * BAR_NEAR, edge + sign * BAR_FAR
            centre = (near + far) / 2
            spans = {}
            for run in runs:
                half = max(self.l, 0.30) / 2
                block.box("GatPoly", run[0].x - half, near, run[-1].x + half, far)
                for finger in run:
                    own = self.y if side == "bottom" else self.y + finger.w
                    block.box("GatPoly", finger.x - self.l / 2, own + sign * 0.1, finger.x + self.l / 2, far)
                    block.box("Cont", finger.x - 0.08, centre - 0.08, finger.x + 0.08, centre + 0.08)
                tall = 0.155 if len(run) == 1 else 0.105
                block.box("Metal1", run[0].x - 0.155, centre - tall, run[-1].x + 0.155, centre + tall)
                level = nets.index(run[0].net)
                if level == 0:
                    for finger in run:
                        block.via(finger.x, centre, "Metal1", "Metal2")
                else:
                    middle = run[len(run) // 2].x
                    target = self.bar_y(side, level)
                    block.box("Metal1", middle - 0.105, centre, middle + 0.105, target)
                    block.via(middle, target, "Metal1", "Metal2")
                low, high = spans.get(run[0].net, (run[0].x, run[-1].x))
                spans[run[0].net] = (min(low, run[0].x), max(high, run[-1].x))
            for net, (low, high) in spans.items():
                block.strap(net, self.bar_y(side, nets.index(net)), low, high, self.name)

    def _straps(self):
        """One Metal2 strap a net over the active area, each at its own height."""
        block = self.block
        spans = {}
        for stripe in self.stripes:
            low, high = spans.get(stripe.net, (stripe.x, stripe.x))
            spans[stripe.net] = (min(low, stripe.x), max(high, stripe.x))
        if self.body_slot:
            low, high = spans.get(self.body, (self.taps[0], self.taps[-1]))
            spans[self.body] = (min(low, self.taps[0]), max(high, self.taps[-1]))
        # a gap ("") in slots leaves a height empty between two straps
        order = [net for net in self.slots if net in spans or net == ""] + [net for net in spans if net not in self.slots]
        self.slot_y = {net: self.y + SLOT_START + n * SLOT_PITCH for n, net in enumerate(order) if net}
        for net in self.slot_y:
            block.strap(net, self.slot_y[net], *spans[net], self.name)
        for stripe in self.stripes:
            y = self.slot_y[stripe.net]
            if y + 0.145 > self.y + stripe.w:
                raise ValueError(f"row {self.name}: the strap of {stripe.net} lies above its island")
            block.via(stripe.x, y, "Metal1", "Metal2", 90)
        if self.body_slot:
            for x in self.taps:
                block.via(x, self.slot_y[self.body], "Metal1", "Metal2", 90)

    def place_under(self, x_centre, y_top):
        """Place the row with its top extent at y_top; returns its bottom extent."""
        self.place(x_centre, y_top - self.above - self.height)
        return self.y - self.below


def main():
    block = Block("ota1", ROOT / "design" / "ota1.sp")
    rows = {"sources": current_sources(block), "topchop": top_chopper(block), "cascodes": pmos_cascodes(block)}
    rows.update(boosters(block))
    rows.update(input_pair(block))
    rows["inchop"] = input_chopper(block)
    rows["ncascodes"] = nmos_cascodes(block)
    rows["foldchop"] = fold_chopper(block)
    rows.update(booster_chopper(block))
    rows.update(sinks(block))
    rows.update(cmfb_switches(block))
    y = floorplan(rows)
    channel(block, "booster_channel", rows["bchop_n"], rows["bchop_p"], ["gaten", "drivea", "gatep", "driveb"])
    channel(block, "cmfb_channel", rows["cmfb_n"], rows["cmfb_p"],
            ["outp", "sharep", "sensep", "vcm", "cmfb", "vsink", "sensen", "sharen", "outn"])
    cmfb_capacitors(block, y - GAP)
    load_capacitors(block, rows)
    resistors(block, rows)
    wiring(block, rows)
    block.probes = ["cmfb", "vsink"]
    block.finish()
    block.write(Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "layout" / "ota1.gds")


def repeat(name, count):
    return [name] * count


def current_sources(block):
    """PMOS current sources on ibias, in pairs of fingers around each drain, mirror-symmetric about a middle tap."""
    units = "B1 T SA T BTA SB T T T T SB T D D T SA T T T T SA BTB T SB T B2".split()
    names = {"B1": "XMB1", "B2": "XMB2", "T": "XMT", "SA": "XMSA", "SB": "XMSB", "BTA": "XMBTA", "BTB": "XMBTB", "D": "XMD"}
    fingers = [names[unit] for unit in units for _ in range(2)]
    half = len(fingers) // 2
    # a tap in the middle keeps every P+ area within 20 um of a well tie (LU.a)
    return Row(block, "sources", [Island(fingers[:half], "vdd"), "tap", Island(fingers[half:], "vdd")], "vdd",
               slots=["vdd", "tail", "topa", "topb", "ibias", "vsink", "vfold", "boosta", "boostb"])


def top_chopper(block):
    """PMOS chopper between the top sources and the PMOS cascodes, one island, chop1b and chop2b fingers alternating."""
    fingers = ["XCT1", "XCT3", "XCT2", "XCT4"] * 2
    return Row(block, "topchop", [Island(fingers, "sourcetp")], "vdd", sides={"chop2b": "top"}, body_slot=False,
               slots=["topa", "sourcetn", "sourcetp", "topb"])


def pmos_cascodes(block):
    """PMOS cascodes in islands of three fingers, alternating sides, with the vcasp replica in the middle."""
    islands = [Island(repeat("XMPCP", 3), "sourcetp"), Island(repeat("XMPCN", 3), "sourcetn"), Island(repeat("XMPCP", 3), "sourcetp"),
               Island(repeat("XMPR", 3), "vcasp"),
               Island(repeat("XMPCN", 3), "outn"), Island(repeat("XMPCP", 3), "outp"), Island(repeat("XMPCN", 3), "outn")]
    return Row(block, "cascodes", islands, "vdd", slots=["sourcetp", "vdd", "sourcetn", "vcasp", "outp", "replica", "outn"])


def boosters(block):
    """Cascode boosters: the PMOS pairs beside the PMOS cascodes, the NMOS mirrors beside the input pair."""
    return {
        "boosta": Row(block, "boosta", [Island(["XMBAA", "XMBBA"], "drivea")], "vdd", sides={"vfold": "top"}),
        "boostb": Row(block, "boostb", [Island(["XMBBB", "XMBAB"], "mirb")], "vdd", sides={"vfold": "top"}),
        "mirrora": Row(block, "mirrora", [Island(["XMBDA", "XMBLA"], "mira")], "vss"),
        "mirrorb": Row(block, "mirrorb", [Island(["XMBLB", "XMBDB"], "driveb")], "vss"),
    }


def input_pair(block):
    """Input pair in two rows, ABBAABBAAB over BAABBAABBA, so both halves share one centroid; dummies and taps on tail."""
    a, b = "XM1", "XM2"
    lower = [a, b, b, a, a, b, b, a, a, b]
    upper = [b if name == a else a for name in lower]
    sides = {"gateb": "top"}
    slots = ["folda", "", "tail", "", "foldb"]
    return {
        "pair_upper": Row(block, "pair_upper", [Island(upper, "foldb")], "tail", sides=sides, slots=slots),
        "pair_lower": Row(block, "pair_lower", [Island(lower, "folda")], "tail", sides=sides, slots=slots),
    }


def input_chopper(block):
    """NMOS input chopper under the pair, chop1 and chop2 fingers alternating."""
    fingers = ["XCI1", "XCI3", "XCI2", "XCI4"] * 2
    return Row(block, "inchop", [Island(fingers, "gatea")], "vss", sides={"chop2": "top"}, slots=["gatea", "inp", "vss", "inn", "gateb"])


def nmos_cascodes(block):
    """NMOS cascodes, one finger an island, P N N P."""
    islands = [Island(["XMNCP"], "sourcep"), Island(["XMNCN"], "sourcen"), Island(["XMNCN"], "outn"), Island(["XMNCP"], "outp")]
    return Row(block, "ncascodes", islands, "vss", sides={"gaten": "top"}, slots=["outp", "sourcep", "vss", "sourcen", "outn"])


def fold_chopper(block):
    """NMOS chopper between the fold nodes and the NMOS cascode sources."""
    fingers = ["XCF1", "XCF3", "XCF2", "XCF4"] * 2
    return Row(block, "foldchop", [Island(fingers, "sourcen")], "vss", sides={"chop2": "top"}, body_slot=False,
               slots=["folda", "sourcen", "sourcep", "foldb"])


def booster_chopper(block):
    """Booster outputs chopped onto the cascode gates: NMOS over PMOS transmission gates across a channel."""
    rows = {}
    for kind, body in (("N", "vss"), ("P", "vdd")):
        fingers = [name.format(kind) for name in ("XCB1{}", "XCB3{}", "XCB2{}", "XCB4{}")]
        sides = {"chop1": "top", "chop2": "top"} if kind == "N" else {}
        rows[f"bchop_{kind.lower()}"] = Row(block, f"bchop_{kind.lower()}", [Island(fingers, "gaten")], body, sides=sides,
                                            dummies=False, straps=False)
    return rows


def sinks(block):
    """NMOS sinks: CMFB sinks in two rows, AABBBBAA over BBAAAABB, replicas at the ends, fold sinks ABBA beside."""
    a, b = "XMKA", "XMKB"
    upper = [a, a, b, b, b, b, a, a]
    lower = [b if name == a else a for name in upper]
    slots = ["folda", "vss", "foldb", "vsink", "vcasp"]
    return {
        "sinks_upper": Row(block, "sinks_upper", [Island(["XMB3"] + upper + ["XMR"], "vcasp")], "vss", sides={"cmfb": "top"}, slots=slots),
        "sinks_lower": Row(block, "sinks_lower", [Island(lower, "vss"), Island(["XMFA", "XMFB", "XMFB", "XMFA"], "folda")], "vss",
                           sides={"cmfb": "top"}, slots=slots),
    }


def cmfb_switches(block):
    """CMFB transmission gates: NMOS over PMOS, same islands, so each stripe meets its partner across a channel."""
    share = ["XS5{}", "XS1{}", "XS2{}", "XS6{}"]
    sense = ["XS7{}", "XS3{}", "XS4{}", "XS8{}"]
    rows = {}
    for kind, body in (("N", "vss"), ("P", "vdd")):
        islands = [Island([name.format(kind) for name in share], "outp"), Island([name.format(kind) for name in sense], "cmfb")]
        sides = {"p1": "top", "p2": "top"} if kind == "N" else {}
        rows[f"cmfb_{kind.lower()}"] = Row(block, f"cmfb_{kind.lower()}", islands, body, sides=sides, dummies=False, straps=False)
    return rows


GAP = 1.0
SIDE_GAP = 2.1
CMFB_CHANNEL = 0.9 + 8 * LEVEL_PITCH
BOOST_CHANNEL = 0.9 + 3 * LEVEL_PITCH


def floorplan(rows):
    """Stack the rows from the top, centred on x = 0, with the A half of the circuit on the left."""
    y = rows["sources"].place_under(0, 0) - GAP
    y = rows["topchop"].place_under(0, y) - GAP
    cascodes, boosta, boostb = rows["cascodes"], rows["boosta"], rows["boostb"]
    bottom = cascodes.place_under(0, y)
    side = cascodes.width / 2 + SIDE_GAP + boosta.width / 2
    boosta.place(-side, cascodes.y)
    boostb.place(side, cascodes.y)
    y = min(bottom, boosta.y - boosta.below) - GAP
    upper, lower = rows["pair_upper"], rows["pair_lower"]
    y = upper.place_under(0, y) - 0.3
    y = lower.place_under(0, y) - GAP
    upper.block.box("NWell", lower.x0 - 0.24, lower.y - 0.31, lower.right + 0.24, upper.y + upper.height + 0.31)
    side = upper.width / 2 + 2 * SIDE_GAP + rows["mirrora"].width / 2
    rows["mirrora"].place(-side, lower.y)
    rows["mirrorb"].place(side, lower.y)
    y = rows["inchop"].place_under(0, y) - GAP
    ncascodes = rows["ncascodes"]
    bottom = ncascodes.place_under(0, y)
    switches_n, switches_p = rows["bchop_n"], rows["bchop_p"]
    switches_n.place(-(ncascodes.width / 2 + SIDE_GAP + switches_n.width / 2), ncascodes.y + ncascodes.height - switches_n.height)
    switches_p.place(switches_n.x0 + switches_n.width / 2, switches_n.y - BOOST_CHANNEL - switches_p.w)
    y = min(bottom, switches_p.y - switches_p.below) - GAP
    y = rows["foldchop"].place_under(0, y) - GAP
    y = rows["sinks_upper"].place_under(0, y) - GAP
    y = rows["sinks_lower"].place_under(0, y) - GAP
    switches_n, switches_p = rows["cmfb_n"], rows["cmfb_p"]
    switches_n.place_under(0, y)
    switches_p.place(0, switches_n.y - CMFB_CHANNEL - switches_p.w)
    return switches_p.y - switches_p.below


def channel(block, name, upper, lower, nets):
    """Join the stripes of two aligned rows with Metal1 and give each net a Metal2 level in between."""
    if [round(s.x, 3) for s in upper.stripes] != [round(s.x, 3) for s in lower.stripes]:
        raise ValueError("the switch rows are not aligned")
    bottom, top = lower.y + lower.w, upper.y
    for stripe in upper.stripes:
        block.box("Metal1", stripe.x - 0.08, bottom, stripe.x + 0.08, top)
    for level, net in enumerate(nets):
        y = bottom + 0.45 + level * LEVEL_PITCH
        xs = [s.x for s in upper.stripes if s.net == net]
        for x in xs:
            block.via(x, y, "Metal1", "Metal2", 90)
        block.strap(net, y, min(xs), max(xs), name)
    if top - bottom < 0.45 * 2 + (len(nets) - 1) * LEVEL_PITCH:
        raise ValueError("the switch channel is too low for its levels")


def cmfb_capacitors(block, y_top):
    """CMFB capacitors in a row under the switches; bottom plates on Metal5 pads, top plates through TopMetal1 tabs."""
    # name, x of the bottom-plate pad, x of the top-plate tab
    plan = [("XCSP", -16.0, -13.5), ("XCCP", -5.0, -8.0), ("XCCN", 5.0, 8.0), ("XCSN", 16.0, 13.5)]
    plates = [block.devices[name].w + 1.2 for name, _, _ in plan]
    x = -(sum(plates) + 1.5 * (len(plates) - 1)) / 2
    top = y_top - 3.2
    for (name, x_bottom, x_top), plate in zip(plan, plates):
        device = block.devices[name]
        block.use(name)
        left, right = x + 0.6, x + 0.6 + device.w
        block.pcell("cmim", {"w": f"{device.w:g}u", "l": f"{device.l:g}u"}, left, top - device.l)
        if not (left + 0.5 < x_bottom < right - 0.5 and left + 1.2 < x_top < right - 1.2):
            raise ValueError(f"{name}: the plate connections miss the plates")
        top_net, bottom_net = device.nets
        bottom_plate(block, name, bottom_net, x_bottom, top + 0.3)
        top_plate(block, name, top_net, x_top, top - 1.5, top + 2.18)
        x += plate + 1.5


def bottom_plate(block, owner, net, x, y):
    """A Metal5 plate down to a Metal2 pad."""
    block.via(x, y, "Metal2", "Metal5")
    block.box("Metal4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    block.strap(net, y, x, x, owner, fixed=True)


def top_plate(block, owner, net, x, y_plate, y):
    """A TopMetal1 tab from the top plate at y_plate out to a stack down to a Metal2 pad at y."""
    block.box("TopMetal1", x - 0.82, y_plate, x + 0.82, y + (0.82 if y > y_plate else -0.82))
    block.via(x, y, "Metal2", "TopMetal1")
    block.box("Metal4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    block.strap(net, y, x, x, owner, fixed=True)


def load_capacitors(block, rows):
    """The output loads over the PMOS rows; their vss bottom plates shield the outputs from the rows below."""
    edge = rows["cascodes"].y - rows["cascodes"].below
    for name, sign in (("XCLP", -1), ("XCLN", 1)):
        device = block.devices[name]
        block.use(name)
        inner = sign * 1.6 if sign > 0 else -1.6 - device.w
        bottom = edge + 2.6
        block.pcell("cmim", {"w": f"{device.w:g}u", "l": f"{device.l:g}u"}, inner, bottom)
        top_net, bottom_net = device.nets
        bottom_plate(block, name, bottom_net, sign * (1.9 + device.w), bottom + device.l / 2)
        top_plate(block, name, top_net, sign * 5.0, bottom + 1.5, edge - 0.45)


def resistors(block, rows):
    """rppd resistors in four segments beside the PMOS rows, both ends at the top."""
    for name, sign in (("XRP", -1), ("XRF", 1)):
        device = block.devices[name]
        block.use(name)
        segments = 4
        length = device.l / segments
        edge = max(rows["sources"].width / 2, rows["boostb"].right) + 2.0
        xs = sorted(sign * (edge + 1.4 * n) for n in range(segments))
        top = -1.0
        for n, x in enumerate(xs):
            block.pcell("rppd", {"w": f"{device.w:g}u", "l": f"{length:g}u"}, x - device.w / 2, top - length)
            if n:
                y = top - length - 0.28 if n % 2 else top + 0.28
                block.box("Metal1", xs[n - 1] - 0.23, y - 0.15, x + 0.23, y + 0.15)
        inner, outer = (xs[0], xs[-1]) if sign > 0 else (xs[-1], xs[0])
        ends = {"XRF": ("vfold", "vss"), "XRP": ("replica", "vdd")}[name]
        if set(ends) != set(device.nets[:2]):
            raise ValueError(f"{name} is not between {ends}")
        for x, net in zip((inner, outer), ends):
            block.via(x, top + 0.28, "Metal1", "Metal2")
            block.strap(net, top + 0.28, x, x, name, fixed=True)
        rows[name] = inner, outer


def wiring(block, rows):
    """Metal3 trunks between the rows, hand-placed and mirrored about x = 0, and a few Metal4 bridges."""
    trunk = block.trunk
    for sign, side in ((-1, "a"), (1, "b")):
        other = "p" if side == "a" else "n"
        end = "left" if sign < 0 else "right"

        # top sources, chopper and PMOS cascodes
        trunk(f"top{side}", sign * 3.0, ["sources", "topchop"])
        trunk(f"sourcet{other}", sign * 1.0, ["topchop", "cascodes"])
        trunk("vdd", sign * 4.6, ["sources", f"topchop:{end}"])
        trunk("vdd", sign * (rows["cascodes"].width / 2 - TAP_WIDTH / 2), ["sources", "cascodes"])
        trunk("vdd", sign * 25.2, ["sources", f"boost{side}", f"cmfb_p:{end}"] + (["bchop_p:left", "bchop_p:right"] if sign < 0 else []))

        # boosters
        trunk(f"fold{side}", sign * 20.5, [f"boost{side}", "pair_upper"])
        trunk("vfold", sign * 19.0, ["sources", f"boost{side}"])
        trunk(f"mir{side}", sign * 18.0, [f"boost{side}", f"mirror{side}"])
        trunk(f"boost{side}", sign * 17.0, ["sources", f"boost{side}"])
        trunk(f"drive{side}", sign * 16.0, [f"boost{side}", f"mirror{side}", "booster_channel"])
        trunk("vss", sign * (1.9 + block.devices["XCLP"].w), [f"mirror{side}", "sinks_upper", "sinks_lower", f"XCL{other.upper()}"])

        # outputs, from the PMOS cascodes to the NMOS cascodes, the CMFB and the loads
        trunk(f"out{other}", sign * 5.0, ["cascodes", f"XCL{other.upper()}", "ncascodes", "cmfb_channel", f"XCC{other.upper()}"])

        # input pair, its chopper, the fold nodes and the sinks
        trunk(f"gate{side}", sign * 3.5, ["pair_upper", "pair_lower", "inchop"])
        trunk(f"fold{side}", sign * 2.0, ["pair_upper", "pair_lower", "foldchop", "sinks_upper", "sinks_lower"])
        trunk("vss", sign * 5.9, ["inchop", "ncascodes", f"foldchop:{end}", "sinks_upper", f"cmfb_n:{end}"])

        # CMFB
        trunk("cmfb", sign * 8.0, [f"XCC{other.upper()}", "cmfb_channel"])
        trunk(f"share{other}", sign * 16.0, [f"XCS{other.upper()}", "cmfb_channel"])
        trunk(f"sense{other}", sign * 13.5, [f"XCS{other.upper()}", "cmfb_channel"])

    # fold chopper, under the NMOS cascodes
    trunk("sourcep", 1.0, ["ncascodes", "foldchop"])
    trunk("sourcen", -1.0, ["ncascodes", "foldchop"])
    trunk("chop1", 3.0, ["inchop", "foldchop"])
    trunk("chop2", -2.9, ["inchop", "foldchop"])

    # booster chopper, left of the NMOS cascodes
    trunk("gatep", -7.3, ["booster_channel", "ncascodes"])
    trunk("gaten", -6.6, ["booster_channel", "ncascodes"])
    trunk("chop1", -10.6, ["bchop_n", "inchop"])
    trunk("chop2", -9.5, ["bchop_n", "inchop"])
    trunk("chop1b", -8.0, ["topchop", "bchop_p"])
    trunk("chop2b", -8.6, ["topchop", "bchop_p"])
    trunk("vss", -5.9, ["bchop_n:left", "bchop_n:right"])

    # bias lines
    trunk("tail", 0.0, ["sources", "pair_upper", "pair_lower"])
    trunk("ibias", 0.6, ["sources"])
    trunk("vcasp", -11.7, ["cascodes", "sinks_upper"])
    trunk("vsink", -13.0, ["sources", "sinks_upper", "sinks_lower", "cmfb_channel"])
    trunk("cmfb", 0.0, ["sinks_upper", "sinks_lower", "cmfb_channel"])

    # resistors, bridged on Metal4
    inner, outer = rows["XRF"]
    trunk("vfold", inner, ["XRF"])
    block.bridge("vfold", -15.0, 19.0, inner)
    trunk("vss", outer, ["XRF"])
    block.bridge("vss", -30.0, 1.9 + block.devices["XCLP"].w, outer)
    inner, outer = rows["XRP"]
    trunk("replica", inner, ["XRP"])
    trunk("replica", 1.6, ["cascodes"])
    block.bridge("replica", -21.5, inner, 1.6)
    trunk("vdd", outer, ["XRP"])
    block.bridge("vdd", -12.0, -25.2, outer)


if __name__ == "__main__":
    main()
