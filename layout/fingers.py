"""Join the fingers of each drawn transistor in an extracted netlist into one device.

Magic extracts every finger as a device of its own. Fingers with the same
terminals, length and finger width become one device with the summed width,
ng set to the finger count and the summed junction areas and perimeters, which
the kit's model takes as totals when they are given. Each joined device takes
the name of the schematic device it matches, so probes on the schematic's
devices also work on the extraction. Every other line is kept as it is.

usage: fingers.py EXTRACTED.spice SCHEMATIC.spice > JOINED.spice
"""

import re
import sys

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)
SUMMED = ("w", "as", "ad", "ps", "pd")
SWAPPED = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}


class NetlistError(Exception):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"not a number: {text}")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def is_mos(model):
    return model.startswith("sg13_") and ("nmos" in model or "pmos" in model)


def parse_device(line):
    """Name, the four terminals, the model and the parameters of a transistor line, or None for any other line."""
    words = line.split()
    if len(words) < 6 or not words[0][0] in "xX":
        return None
    positional = [word for word in words[1:] if "=" not in word]
    if len(positional) != 5 or not is_mos(positional[4]):
        return None
    parameters = {}
    for word in words[1:]:
        if "=" in word:
            key, _, text = word.partition("=")
            parameters[key.lower()] = text
    if "w" not in parameters or "l" not in parameters:
        raise NetlistError(f"a transistor without w or l: {line}")
    return words[0], positional[:4], positional[4], parameters


def subcircuit(text, name=None):
    """The lines inside the first .subckt (or the one named), with its header."""
    lines = logical_lines(text)
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() == ".subckt" and (name is None or words[1] == name):
            for end in range(index + 1, len(lines)):
                if lines[end].split()[:1] and lines[end].split()[0].lower() == ".ends":
                    return words[1], lines[index], lines[index + 1:end], lines[end]
            raise NetlistError(f"no .ends for {words[1]}")
    raise NetlistError("no .subckt in the netlist")


def schematic_devices(lines):
    devices = []
    for line in lines:
        parsed = parse_device(line)
        if parsed:
            devices.append(parsed)
    return devices


def orient(terminals, parameters, model, references):
    """Drain and source in the order of the schematic device with the same connections, and that device's name."""
    drain, gate, source, bulk = terminals
    for name, (ref_drain, ref_gate, ref_source, ref_bulk), ref_model, ref_parameters in references:
        if (ref_model, ref_gate, ref_bulk) != (model, gate, bulk):
            continue
        if abs(value(ref_parameters["l"]) - value(parameters["l"])) > 1e-12:
            continue
        if ref_parameters.get("rfmode", "0") != parameters.get("rfmode", "0"):
            continue
        if (ref_drain, ref_source) == (drain, source):
            return terminals, parameters, name
        if (ref_drain, ref_source) == (source, drain):
            flipped = {SWAPPED.get(key, key): text for key, text in parameters.items()}
            return [source, gate, drain, bulk], flipped, name
    if drain > source:
        flipped = {SWAPPED.get(key, key): text for key, text in parameters.items()}
        return [source, gate, drain, bulk], flipped, None
    return terminals, parameters, None


def join(extracted_text, schematic_text):
    cell, header, body, footer = subcircuit(extracted_text)
    _, _, schematic_body, _ = subcircuit(schematic_text, cell)
    references = schematic_devices(schematic_body)

    groups, order, kept = {}, [], []
    for line in body:
        parsed = parse_device(line)
        if not parsed:
            kept.append(line)
            continue
        name, terminals, model, parameters = parsed
        if "ng" in parameters and value(parameters["ng"]) != 1:
            raise NetlistError(f"an extracted device with several fingers: {line}")
        terminals, parameters, reference = orient(terminals, parameters, model, references)
        fixed = tuple(sorted((key, text) for key, text in parameters.items() if key not in SUMMED and key != "ng"))
        key = (model, tuple(terminals), round(value(parameters["w"]) * 1e12), fixed)
        if key not in groups:
            groups[key] = {"names": [], "reference": reference, "sums": dict.fromkeys(SUMMED, 0.0), "given": set()}
            order.append(key)
        group = groups[key]
        group["names"].append(name)
        for item in SUMMED:
            if item in parameters:
                group["sums"][item] += value(parameters[item])
                group["given"].add(item)

    used = {}
    joined = []
    for key in order:
        model, terminals, _, fixed = key
        group = groups[key]
        name = group["reference"] or group["names"][0]
        used[name] = used.get(name, 0) + 1
        if used[name] > 1:
            name = f"{name}_{used[name]}"
        count = len(group["names"])
        words = [name, *terminals, model]
        for item in SUMMED:
            if item in group["given"]:
                words.append(f"{item}={group['sums'][item]:.6g}")
        words.append(f"ng={count}")
        words += [f"{item}={text}" for item, text in fixed]
        joined.append(" ".join(words))

    fingers = sum(len(group["names"]) for group in groups.values())
    note = f"* {cell}: {fingers} extracted fingers joined into {len(joined)} devices by layout/fingers.py"
    return "\n".join([note, header, *joined, *kept, footer]) + "\n", fingers, len(joined)


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: fingers.py EXTRACTED.spice SCHEMATIC.spice")
    with open(argv[1]) as extracted, open(argv[2]) as schematic:
        text, fingers, devices = join(extracted.read(), schematic.read())
    if fingers == 0:
        raise NetlistError(f"no transistor in {argv[1]}")
    sys.stdout.write(text)


if __name__ == "__main__":
    main(sys.argv)
