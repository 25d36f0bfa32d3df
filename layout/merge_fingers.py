import re
import sys
from collections import defaultdict
from pathlib import Path

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_\w+)\s+(.*)$", re.IGNORECASE)
PARAMETER = re.compile(r"^(\w+)=(\S+)$")
GEOMETRY = ("ad", "pd", "as", "ps", "w", "l")


class NetlistError(ValueError):
    pass


def parameters(text, line_number):
    values = {}
    for item in text.split():
        match = PARAMETER.match(item)
        if not match:
            raise NetlistError(f"line {line_number}: unreadable parameter {item!r}")
        values[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in GEOMETRY if name not in values]
    if missing or set(values) - set(GEOMETRY):
        raise NetlistError(f"line {line_number}: expected exactly {', '.join(GEOMETRY)}")
    return values


def joined_lines(text):
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def merge(text):
    """Merge the one-finger devices that Magic writes into one multi-finger device a group.

    Fingers merge when model, gate, bulk, length and finger width agree and their source and
    drain join the same two nets in either order. Areas and perimeters add, so every junction
    of the layout is kept, and every other line passes through unchanged.
    """
    lines = joined_lines(text)
    heads = sum(1 for _, line in lines if line.lower().startswith(".subckt"))
    ends = sum(1 for _, line in lines if line.lower().startswith(".ends"))
    if heads != 1 or ends != 1:
        raise NetlistError(f"expected one .subckt and one .ends, found {heads} and {ends}")

    groups = defaultdict(list)
    order = []
    output = []
    for number, line in lines:
        match = MOS.match(line)
        if not match:
            if line.startswith("X") and re.search(r"\s\S*fet\S*\s", line):
                raise NetlistError(f"line {number}: unreadable transistor {line!r}")
            if line.lower().startswith(".ends"):
                output.append(None)
            output.append(line)
            continue
        _, drain, gate, source, bulk, model, rest = match.groups()
        values = parameters(rest, number)
        if drain > source:
            drain, source = source, drain
            values["ad"], values["as"] = values["as"], values["ad"]
            values["pd"], values["ps"] = values["ps"], values["pd"]
        key = (model, drain, gate, source, bulk, values["l"], values["w"])
        if key not in groups:
            order.append(key)
        groups[key].append(values)

    merged = []
    for index, key in enumerate(order):
        model, drain, gate, source, bulk, length, width = key
        fingers = groups[key]
        total = {name: sum(finger[name] for finger in fingers) for name in ("ad", "as", "pd", "ps")}
        merged.append(
            f"Xm{index} {drain} {gate} {source} {bulk} {model} w={width * len(fingers):.6g} l={length:.6g} "
            f"nf={len(fingers)} ad={total['ad']:.6g} as={total['as']:.6g} pd={total['pd']:.6g} ps={total['ps']:.6g}")

    place = output.index(None)
    output[place:place + 1] = merged
    return "\n".join(output) + "\n"


def main(arguments):
    if len(arguments) != 2:
        print("usage: merge_fingers.py EXTRACTED MERGED", file=sys.stderr)
        return 2
    source, target = map(Path, arguments)
    original = source.read_text()
    text = merge(original)
    target.write_text(text)
    fingers = sum(1 for _, line in joined_lines(original) if MOS.match(line))
    devices = sum(1 for line in text.splitlines() if MOS.match(line))
    print(f"merge_fingers: {fingers} fingers into {devices} devices, {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
