import argparse
import re
import sys

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18, "": 1.0}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")

# a pair whose larger coupling is this small counts as matched, because any difference in it moves
# the nominal offset by well under 0.1 mV (about 8 mV for the 1.07 fF that the first drawn column
# had between out and outb), while its percentage would be noise of the extraction
RESOLUTION_FF = 0.01

NEIGHBOURS = ["tail", "sae", "q", "vddp"]


class NetlistError(Exception):
    pass


def parse_value(text, line_number):
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"line {line_number}: unreadable capacitance '{text}'")
    mantissa, suffix = match.groups()
    suffix = suffix.lower()
    if suffix.startswith("meg"):
        raise NetlistError(f"line {line_number}: capacitance in meg '{text}'")
    unit = suffix[:1]
    if unit not in SCALE or suffix[1:] not in ("", "f"):
        raise NetlistError(f"line {line_number}: unknown unit in '{text}'")
    return float(mantissa) * SCALE[unit]


def logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def read_capacitors(text, cell):
    """Capacitors of the subcircuit cell (or of the whole file if it has none), in fF by net pair."""
    lines = logical_lines(text)
    subcircuits = [line.split()[1].lower() for _, line in lines if line.lower().startswith(".subckt")]
    inside = cell.lower() not in subcircuits
    if not inside and subcircuits.count(cell.lower()) > 1:
        raise NetlistError(f"subcircuit {cell} defined twice")
    couplings = {}
    found = False
    for number, line in lines:
        words = line.split()
        if not words or line.startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1].lower() == cell.lower()
            found = found or inside
            continue
        if keyword == ".ends":
            if cell.lower() in subcircuits:
                inside = False
            continue
        if not inside or keyword[0] != "c":
            continue
        if len(words) < 4:
            raise NetlistError(f"line {number}: capacitor with too few fields")
        first, second = words[1].lower(), words[2].lower()
        value = words[3]
        if "=" in value:
            raise NetlistError(f"line {number}: capacitor without a plain value")
        farads = parse_value(value, number)
        if farads < 0:
            raise NetlistError(f"line {number}: negative capacitance")
        if first == second:
            continue
        key = frozenset((first, second))
        couplings[key] = couplings.get(key, 0.0) + farads * 1e15
    if cell.lower() in subcircuits and not found:
        raise NetlistError(f"no subcircuit {cell}")
    if not couplings:
        raise NetlistError("no capacitors")
    return couplings


def nets_of(couplings):
    nets = set()
    for key in couplings:
        nets.update(key)
    return nets


def resolve(nets, name, instance=""):
    if name in nets:
        return name
    if instance and f"{instance}_{name}" in nets:
        return f"{instance}_{name}"
    # internal nets keep their instance path, such as xsense_tail
    matches = sorted(net for net in nets if net.endswith("_" + name) and net.startswith(instance))
    if len(matches) == 1:
        return matches[0]
    if not matches:
        raise NetlistError(f"net {name} not found")
    raise NetlistError(f"net {name} is ambiguous: {', '.join(matches)}")


def coupling(couplings, first, second):
    return couplings.get(frozenset((first, second)), 0.0)


def total(couplings, net):
    return sum(value for key, value in couplings.items() if net in key)


def mismatch_pct(first, second):
    larger = max(first, second)
    if larger < RESOLUTION_FF:
        return 0.0
    return 100.0 * abs(first - second) / larger


def counterpart_rows(couplings, instance=""):
    nets = nets_of(couplings)
    names = {name: resolve(nets, name, instance) for name in ["out", "outb", "bl", "blb"] + NEIGHBOURS}
    out, outb, bl, blb = names["out"], names["outb"], names["bl"], names["blb"]
    rows = [
        ("out / outb, in all", total(couplings, out), total(couplings, outb)),
        ("out-bl / outb-blb", coupling(couplings, out, bl), coupling(couplings, outb, blb)),
        ("out-blb / outb-bl", coupling(couplings, out, blb), coupling(couplings, outb, bl)),
    ]
    for neighbour in NEIGHBOURS:
        net = names[neighbour]
        rows.append((f"out-{neighbour} / outb-{neighbour}", coupling(couplings, out, net), coupling(couplings, outb, net)))
    rows.append(("bl / blb, in all", total(couplings, bl), total(couplings, blb)))
    for neighbour in NEIGHBOURS:
        net = names[neighbour]
        rows.append((f"bl-{neighbour} / blb-{neighbour}", coupling(couplings, bl, net), coupling(couplings, blb, net)))
    return [(label, first, second, mismatch_pct(first, second)) for label, first, second in rows]


def main(arguments=None):
    parser = argparse.ArgumentParser(description="counterpart capacitances of the sense amplifier")
    parser.add_argument("netlist")
    parser.add_argument("--cell", default="column")
    parser.add_argument("--instance", default="", help="the column's instance in a cell that holds more, such as xcolumn")
    options = parser.parse_args(arguments)
    try:
        with open(options.netlist) as handle:
            text = handle.read()
        rows = counterpart_rows(read_capacitors(text, options.cell), options.instance)
    except (OSError, NetlistError) as error:
        print(f"counterparts: {error}", file=sys.stderr)
        return 1
    print(f"{'pair':<24} {'first fF':>9} {'second fF':>9} {'mismatch %':>10}")
    for label, first, second, pct in rows:
        print(f"{label:<24} {first:9.4f} {second:9.4f} {pct:10.2f}")
    worst = max(rows, key=lambda row: row[3])
    print(f"worst pair: {worst[0]}")
    print(f"counterpart_mismatch_pct = {worst[3]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
