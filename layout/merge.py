# ------------------------------------------------------------------------------
# merge.py    merge parallel MOS fingers of an extracted netlist
# ------------------------------------------------------------------------------
import argparse
import sys
from decimal import Decimal, InvalidOperation
from pathlib import Path

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}

# An extracted netlist with capacitance only holds no other kind of element.
# A line of any other kind fails the merge rather than pass unread.
ELEMENTS = set("CRLDQX")

JUNCTIONS = ("as", "ad", "ps", "pd")
SWAPPED   = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}

# resistor models that can carry self-heating
RESISTORS = {"rppd", "rsil", "rhigh"}

# output units, as Magic writes them
UNITS = {"w": "u", "l": "u", "ps": "u", "pd": "u", "as": "p", "ad": "p"}

SCALES = {
    "meg": Decimal("1e6"),
    "f":   Decimal("1e-15"),
    "p":   Decimal("1e-12"),
    "n":   Decimal("1e-9"),
    "u":   Decimal("1e-6"),
    "m":   Decimal("1e-3"),
    "k":   Decimal("1e3"),
    "g":   Decimal("1e9"),
    "t":   Decimal("1e12"),
}


class Unmerged(Exception):
    pass


# ------------------------------------------------------------------------------
# Values
# ------------------------------------------------------------------------------
def number(text):
    """A SPICE number such as 1.9p or 3500u, exact, or None."""
    lower = text.lower()
    for suffix in sorted(SCALES, key=len, reverse=True):
        if lower.endswith(suffix):
            mantissa, scale = lower[:-len(suffix)], SCALES[suffix]
            break
    else:
        mantissa, scale = lower, Decimal(1)
    try:
        value = Decimal(mantissa) * scale
    except InvalidOperation:
        return None
    return value if value.is_finite() else None


def spelled(name, value):
    if name in UNITS:
        value = value / SCALES[UNITS[name]]
    text = format(Decimal(format(value, ".12g")).normalize(), "f")
    if "." in text:
        text = text.rstrip("0").rstrip(".")
    return text + UNITS.get(name, "")


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# Parallel fingers become copies in m, not one device of summed w and ng. The
# kit's MOS card gives every instance a gate resistance rgo of 35 Ohm whatever
# its ng, so 350 fingers summed into ng would carry 35 Ohm of gate where the
# extracted fingers carry 0.1 Ohm, and the clamp would turn on later. With m the
# merged device simulates as the fingers do, junctions taken per copy.
class Finger:
    def __init__(self, tokens, where, models):
        self.name = tokens[0]
        heads = [token for token in tokens if "=" not in token]
        pairs = tokens[len(heads):]
        if len(heads) != 6 or heads[5].lower() not in models or any("=" not in pair for pair in pairs):
            raise Unmerged(f"{where}: a MOS instance needs four nets, a model and name=value sizes")
        self.drain, self.gate, self.source, self.bulk = heads[1:5]
        self.model = heads[5]

        self.sizes = {}
        for pair in pairs:
            key, _, text = pair.partition("=")
            key = key.lower()
            value = number(text)
            if not key or value is None or key in self.sizes:
                raise Unmerged(f"{where}: cannot read '{pair}' of {self.name}")
            self.sizes[key] = value
        for key in ("w", "l"):
            if self.sizes.get(key, 0) <= 0:
                raise Unmerged(f"{where}: {self.name} has no positive {key}")
        for key in ("ng", "m"):
            self.sizes.setdefault(key, Decimal(1))
            count = self.sizes[key]
            if count != count.to_integral_value() or count < 1:
                raise Unmerged(f"{where}: {self.name} has {key}={count}, no whole number")
        given = [key in self.sizes for key in JUNCTIONS]
        if any(given) and not all(given):
            raise Unmerged(f"{where}: {self.name} gives some of as, ad, ps and pd but not all")

        self.order = list(self.sizes)
        self.copies = self.sizes["m"]
        self.totals = {key: self.sizes[key] * self.copies for key in JUNCTIONS if key in self.sizes}

    def key(self):
        fixed = tuple(sorted((key, value) for key, value in self.sizes.items()
                             if key not in JUNCTIONS and key != "m"))
        return (self.model, self.gate, self.bulk, frozenset((self.drain, self.source)), bool(self.totals), fixed)

    def turn(self):
        self.drain, self.source = self.source, self.drain
        self.totals = {SWAPPED[key]: value for key, value in self.totals.items()}

    def add(self, other):
        if (other.drain, other.source) != (self.drain, self.source):
            other.turn()
        self.copies += other.copies
        for key in self.totals:
            self.totals[key] += other.totals[key]

    def line(self):
        sizes = dict(self.sizes, m=self.copies)
        for key, total in self.totals.items():
            sizes[key] = total / self.copies
        text = " ".join(f"{key}={spelled(key, sizes[key])}" for key in self.order)
        return f"{self.name} {self.drain} {self.gate} {self.source} {self.bulk} {self.model} {text}"


# A resistor drawn as parallel segments, same model, length and heads between
# the same nets, becomes one of their summed width.
class Segment:
    def __init__(self, tokens, where, text):
        self.text = text
        heads = [token for token in tokens if "=" not in token]
        pairs = tokens[len(heads):]
        if len(heads) != 5 or any("=" not in pair for pair in pairs):
            raise Unmerged(f"{where}: a resistor instance needs three nets, a model and name=value sizes")
        self.name, self.first, self.second, self.body, self.model = heads
        self.pairs = [pair.partition("=")[::2] for pair in pairs]
        sizes = {key.lower(): text for key, text in self.pairs}
        self.width = number(sizes.get("w", ""))
        if self.width is None or self.width <= 0:
            raise Unmerged(f"{where}: {self.name} has no positive w")
        self.count = 1

    def key(self):
        fixed = tuple(sorted((key.lower(), text) for key, text in self.pairs if key.lower() != "w"))
        return (self.model.lower(), self.body, frozenset((self.first, self.second)), fixed)

    def add(self, other):
        self.width += other.width
        self.count += 1

    def line(self):
        if self.count == 1:
            return self.text
        sizes = " ".join(f"{key}={spelled('w', self.width) if key.lower() == 'w' else text}"
                         for key, text in self.pairs)
        return f"{self.name} {self.first} {self.second} {self.body} {self.model} {sizes}"


# ------------------------------------------------------------------------------
# Level-above devices
# ------------------------------------------------------------------------------
# Magic's resistance extraction splits a net into nodes named NET__label...,
# so a net given here also takes those nodes.
def on(node, net):
    return node == net or node.startswith(net + "__")


# A MOS junction that a substrate PNP of the level above already carries is
# zeroed on that side, so that the junction is counted once. The other side
# keeps its drawn area, because an as of 0 makes the kit's card take its own
# formula for both sides.
def drop_junction(fingers, model, net):
    found = 0
    for finger in fingers:
        if finger.model.lower() != model or not (on(finger.drain, net) or on(finger.source, net)):
            continue
        if not finger.totals:
            raise Unmerged(f"{finger.name} on {net} has no junction sizes to drop")
        if on(finger.drain, net) and on(finger.source, net):
            raise Unmerged(f"{finger.name} has both sides on {net}")
        if on(finger.source, net):
            finger.turn()
        finger.totals["ad"] = finger.totals["pd"] = Decimal(0)
        found += 1
    if not found:
        raise Unmerged(f"no {model} on net {net} to drop a junction from")
    return found


def heat(lines, name, ends, parameter):
    """The resistor between ends renamed to name, with its self-heating
    switched by the subcircuit parameter of the same name as the kit's.
    Segments that a resistance extraction keeps apart are name, name_2 and
    so on."""
    first, second = ends
    between = []
    for index, line in enumerate(lines):
        tokens = line.split()
        if not tokens or tokens[0][0].upper() != "X":
            continue
        heads = [token for token in tokens if "=" not in token]
        if len(heads) == 5 and heads[4].lower() in RESISTORS and \
                ((on(heads[1], first) and on(heads[2], second)) or (on(heads[1], second) and on(heads[2], first))):
            between.append(index)
    if not between:
        raise Unmerged(f"no resistor between {' and '.join(ends)} to carry self-heating")
    for count, index in enumerate(between, 1):
        tokens = lines[index].split()
        if any(token.lower().startswith(f"{parameter}=") for token in tokens):
            raise Unmerged(f"{tokens[0]} already sets {parameter}")
        lines[index] = " ".join([name if count == 1 else f"{name}_{count}"] + tokens[1:]
                                + [f"{parameter}={{{parameter}}}"])
    subckts = [i for i, line in enumerate(lines) if line.lower().startswith(".subckt")]
    if len(subckts) != 1:
        raise Unmerged(f"{len(subckts)} subcircuits, self-heating needs exactly one")
    lines[subckts[0]] += f" {parameter}=0"


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------
def statements(lines):
    """Each statement as its line numbers and lines, continuations included."""
    group = []
    for index, line in enumerate(lines, 1):
        if line.startswith("+"):
            if not group:
                raise Unmerged(f"line {index}: continuation with no statement before it")
            group.append((index, line))
            continue
        if group:
            yield group
        group = [(index, line)]
    if group:
        yield group


def merge(text, models=MOS_MODELS, drops=(), heated=None):
    """The merged lines and the counts of instances in and out. drops holds
    (model, net) pairs whose MOS junction on net is zeroed, and heated is
    (name, ends) of the resistor that carries self-heating."""
    lines = text.splitlines()
    out = []
    scopes = []
    counts = {"in": 0, "out": 0, "mos_in": 0, "mos_out": 0}

    for group in statements(lines):
        where = f"line {group[0][0]}"
        head = group[0][1].strip()
        word = head.split()[0].lower() if head else ""

        if not head or head.startswith("*"):
            out.extend(line for _, line in group)
            continue

        if word.startswith("."):
            if word == ".subckt":
                scopes.append({})
            elif word == ".ends":
                if not scopes:
                    raise Unmerged(f"{where}: .ends with no .subckt")
                scopes.pop()
            out.extend(line for _, line in group)
            continue

        if word[0].upper() not in ELEMENTS:
            raise Unmerged(f"{where}: no element of an extracted netlist: '{head}'")

        joined = " ".join([head] + [line[1:].strip() for _, line in group[1:]])
        tokens = joined.split("$")[0].split()
        if len(tokens) < 3:
            raise Unmerged(f"{where}: cannot read '{head}'")
        counts["in"] += 1
        heads = [token.lower() for token in tokens if "=" not in token]
        mos = models.intersection(heads[1:])
        if word[0].upper() != "X" or not (mos or RESISTORS.intersection(heads[1:])):
            counts["out"] += 1
            out.extend(line for _, line in group)
            continue

        if not scopes:
            raise Unmerged(f"{where}: device instance outside a .subckt")
        scope = scopes[-1]
        if mos:
            device = Finger(tokens, where, models)
        else:
            device = Segment(tokens, where, "\n".join(line for _, line in group))
        counts["mos_in"] += bool(mos)
        key = device.key()
        if key in scope:
            scope[key].add(device)
            continue
        scope[key] = device
        counts["out"] += 1
        counts["mos_out"] += bool(mos)
        out.append(device)

    if scopes:
        raise Unmerged("a .subckt has no .ends")
    if counts["in"] == 0:
        raise Unmerged("no instance found")
    fingers = [item for item in out if isinstance(item, Finger)]
    for model, net in drops:
        counts["dropped"] = counts.get("dropped", 0) + drop_junction(fingers, model, net)
    lines = [item if isinstance(item, str) else item.line() for item in out]
    if heated:
        heat(lines, *heated, "sw_et")
    return lines, counts


def main(argv=None):
    parser = argparse.ArgumentParser(description="merge parallel MOS fingers of an extracted netlist")
    parser.add_argument("netlist", type=Path, help="extracted netlist, capacitance only")
    parser.add_argument("--out", type=Path, required=True, help="merged netlist")
    parser.add_argument("--model", action="append", default=[], help="one more MOS model to merge")
    parser.add_argument("--drop-junction", action="append", default=[], metavar="MODEL:NET",
                        help="zero the junction on NET of every MODEL device, which a PNP above carries")
    parser.add_argument("--heat", metavar="NAME:NET:NET",
                        help="rename the one resistor between the nets to NAME and give it sw_et")
    args = parser.parse_args(argv)

    drops = []
    for given in args.drop_junction:
        model, _, net = given.partition(":")
        if not model or not net:
            parser.error(f"--drop-junction {given}: give MODEL:NET")
        drops.append((model.lower(), net))
    heated = None
    if args.heat:
        parts = args.heat.split(":")
        if len(parts) != 3 or not all(parts):
            parser.error(f"--heat {args.heat}: give NAME:NET:NET")
        heated = (parts[0], tuple(parts[1:]))

    # A failed merge leaves no netlist behind, so that no stale one is simulated.
    if args.out.is_file():
        args.out.unlink()
    try:
        text = args.netlist.read_text()
        lines, counts = merge(text, MOS_MODELS | {model.lower() for model in args.model}, drops, heated)
    except (OSError, UnicodeDecodeError) as error:
        print(f"merge: {error}", file=sys.stderr)
        return 1
    except Unmerged as error:
        print(f"merge: {args.netlist}: {error}", file=sys.stderr)
        return 1

    args.out.parent.mkdir(parents=True, exist_ok=True)
    first = f"* merged fingers, written by layout/merge.py from {args.netlist}"
    args.out.write_text("\n".join([first] + lines) + "\n")
    print(f"merge: {args.netlist}: {counts['in']} instances, {counts['mos_in']} of them MOS, "
          f"into {counts['out']} with {counts['mos_out']} MOS; wrote {args.out}")
    if drops:
        print(f"merge: junction dropped on {counts['dropped']} merged MOS ({', '.join(args.drop_junction)})")
    if heated:
        print(f"merge: {heated[0]} between {' and '.join(heated[1])} carries sw_et")
    return 0


if __name__ == "__main__":
    sys.exit(main())
