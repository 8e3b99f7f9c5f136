#!/usr/bin/env python3
"""Merge the fingers of an extracted netlist"""
import re
import sys
from pathlib import Path

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
SUMMED = ("w", "ng", "ad", "as", "pd", "ps")
DRAIN_SIDE = {"ad": "as", "pd": "ps"}
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")


class NetlistError(Exception):
    pass


def parse_number(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    value = float(match.group(1))
    return value * SUFFIXES.get(match.group(2), 1.0)


def format_number(value):
    return f"{value:.9g}"


def logical_lines(text):
    """Join continuation lines, keeping the number of the line that starts each."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


class Mos:
    def __init__(self, number, line):
        tokens = line.split()
        self.number = number
        self.line = line
        self.name = tokens[0]
        if len(tokens) < 6 or any("=" in token for token in tokens[1:6]):
            raise NetlistError(f"line {number}: MOS {self.name} needs four nets and a model")
        self.drain, self.gate, self.source, self.bulk = tokens[1:5]
        self.model = tokens[5]
        self.params = {}
        for token in tokens[6:]:
            key, sign, value = token.partition("=")
            if not sign or not key or not value:
                raise NetlistError(f"line {number}: parameter {token!r} of {self.name} has no value")
            self.params[key.lower()] = value
        if "w" not in self.params or "l" not in self.params:
            raise NetlistError(f"line {number}: MOS {self.name} has no w or no l")
        self.values = {key: parse_number(self.params.get(key, "1" if key == "ng" else "0"))
                       for key in SUMMED}
        self.length = parse_number(self.params["l"])

    def tied(self):
        return len({self.drain, self.gate, self.source, self.bulk}) == 1

    def areas_given(self):
        return all(self.values[key] > 0 for key in ("ad", "as"))

    def key(self):
        """Nets, model, length and every other parameter; drain and source in either order."""
        others = tuple(sorted((key, value) for key, value in self.params.items()
                              if key not in SUMMED and key != "l"))
        ends = tuple(sorted((self.drain, self.source)))
        return (self.model, self.gate, self.bulk, ends, self.length, others)

    def oriented(self, drain):
        """Summed values with this device's drain side on the given net."""
        values = dict(self.values)
        if self.drain != drain:
            for drain_key, source_key in DRAIN_SIDE.items():
                values[drain_key], values[source_key] = values[source_key], values[drain_key]
        return values


def natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name.lower())]


def merge_group(devices):
    """One device for a group of parallel fingers, named and oriented as its first by name."""
    devices = sorted(devices, key=lambda device: natural(device.name))
    first = devices[0]
    if len(devices) == 1:
        return first.name, first.line
    totals = dict.fromkeys(SUMMED, 0.0)
    for device in devices:
        for key, value in device.oriented(first.drain).items():
            totals[key] += value
    params = {"w": totals["w"], "l": first.length, "ng": round(totals["ng"])}
    if first.areas_given():
        params.update({key: totals[key] for key in ("ad", "pd", "as", "ps")})
    words = [first.name, first.drain, first.gate, first.source, first.bulk, first.model]
    words += [f"{key}={format_number(value) if key != 'ng' else value}" for key, value in params.items()]
    words += [f"{key}={value}" for key, value in first.params.items()
              if key not in SUMMED and key != "l"]
    return first.name, " ".join(words)


def merge(text):
    """Return the merged netlist and the counts of MOS read, dropped and written."""
    out = []
    groups = {}
    inside = False
    seen_subckt = False
    counts = {"read": 0, "dropped": 0, "written": 0}

    # Write the merged devices sorted by name, so the order of the input does not matter
    def flush():
        merged = sorted((merge_group(group) for group in groups.values()),
                        key=lambda item: natural(item[0]))
        out.extend(line for _, line in merged)
        counts["written"] += len(merged)
        groups.clear()

    for number, line in logical_lines(text):
        if not line or line.startswith("*"):
            out.append(line)
            continue
        tokens = line.split()
        word = tokens[0].lower()
        if word == ".subckt":
            if inside or len(tokens) < 2:
                raise NetlistError(f"line {number}: misplaced .subckt")
            inside = seen_subckt = True
            out.append(line)
        elif word == ".ends":
            if not inside:
                raise NetlistError(f"line {number}: .ends outside a subcircuit")
            flush()
            inside = False
            out.append(line)
        elif word == ".end":
            out.append(line)
        elif not inside:
            raise NetlistError(f"line {number}: element outside a subcircuit: {line[:60]!r}")
        elif word[0] == "x" and len(tokens) > 5 and tokens[5].lower() in MOS_MODELS:
            device = Mos(number, line)
            counts["read"] += 1
            if device.tied():
                counts["dropped"] += 1
                continue
            # Keep a finger alone when the kit would compute its junction areas itself
            key = device.key() if device.areas_given() else ("alone", device.name)
            groups.setdefault(key, []).append(device)
        elif word[0] in "cr":
            if len(tokens) < 4:
                raise NetlistError(f"line {number}: {tokens[0]} has no value")
            parse_number(tokens[3])
            out.append(line)
        elif word[0] == "x":
            if len(tokens) < 3:
                raise NetlistError(f"line {number}: {tokens[0]} has too few fields")
            out.append(line)
        else:
            raise NetlistError(f"line {number}: element not understood: {line[:60]!r}")

    if inside:
        raise NetlistError("the netlist ends inside a subcircuit")
    if not seen_subckt or counts["read"] == 0:
        raise NetlistError("the netlist holds no subcircuit with MOS devices")
    return "\n".join(out) + "\n", counts


def main(argv):
    if len(argv) != 3:
        print("usage: merge_extracted.py EXTRACTED.spice MERGED.spice", file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    print(f"merge_extracted: reading {source}")
    try:
        text, counts = merge(source.read_text())
    except (OSError, NetlistError) as error:
        print(f"merge_extracted: {error}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* written by layout/merge_extracted.py from {source}\n" + text)
    print(f"merge_extracted: {counts['read']} MOS read, {counts['dropped']} tied dummies dropped, "
          f"{counts['written']} written to {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
