"""Parallel devices of an extracted netlist merged"""

import argparse
import pathlib
import re
import sys

# kit MOS devices, whose instances take d g s b
MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
# junction terms of one side of the channel
SIDE_TERMS = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
NUMBER = re.compile(r"(?P<value>[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?)(?P<scale>meg|[fpnumk]?)", re.I)


class NetlistError(Exception):
    """An extracted netlist that is missing or cannot be read"""


def number(text, where):
    """Value of a SPICE number with its scale letter."""
    match = NUMBER.fullmatch(text)
    if not match:
        raise NetlistError(f"{where}: not a number: {text}")
    return float(match.group("value")) * SCALE[match.group("scale").lower()]


def join_continuations(lines, source):
    """Logical lines, with each '+' line joined to the one before."""
    joined = []
    for number_, line in enumerate(lines, start=1):
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"{source}:{number_}: continuation with no line before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:].strip())
        else:
            joined.append((number_, line.rstrip("\n")))
    return joined


def parse_mos(line, where):
    """Name, nets d g s b, model and parameters of a kit MOS instance, or None for another line."""
    words = line.split()
    if not words or not words[0].upper().startswith("X"):
        return None
    nets = []
    parameters = {}
    model = None
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            if not key or not value:
                raise NetlistError(f"{where}: parameter without a value: {word}")
            parameters[key.lower()] = value
        elif parameters:
            raise NetlistError(f"{where}: net after the parameters: {word}")
        else:
            nets.append(word)
    if not nets:
        raise NetlistError(f"{where}: instance with no nets")
    model = nets.pop()
    if model not in MOS_MODELS:
        return None
    if len(nets) != 4:
        raise NetlistError(f"{where}: {model} with {len(nets)} nets, expected d g s b")
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"{where}: {model} without {key}")
    return words[0], nets, model, parameters


def merge_key(nets, model, parameters):
    """Devices with the same key are in parallel and alike."""
    drain, gate, source, body = nets
    sizes = tuple(sorted((key, value) for key, value in parameters.items() if key not in SIDE_TERMS))
    return model, gate, body, tuple(sorted((drain, source))), sizes


def reduce_cell(lines, where):
    """Lines of one subcircuit's body with shorted dummies dropped and parallel devices merged.

    Returns the new lines and the counts of devices read, dropped and written."""
    entries = []
    groups = {}
    read = dropped = 0
    for number_, line in lines:
        parsed = parse_mos(line, f"{where}:{number_}")
        if parsed is None:
            entries.append(line)
            continue
        read += 1
        name, nets, model, parameters = parsed
        if len(set(nets)) == 1:
            # all four terminals on one net, so no current and no charge
            dropped += 1
            continue
        key = merge_key(nets, model, parameters)
        if any(number(parameters[term], f"{where}:{number_}") == 0 for term in SIDE_TERMS if term in parameters):
            # A zero area tells the kit's model to work the area out itself, so the device stays apart.
            key = (name,) + key
        if key not in groups:
            groups[key] = []
            entries.append(key)
        groups[key].append((name, nets, parameters, f"{where}:{number_}", line))
    output = []
    written = 0
    for entry in entries:
        if isinstance(entry, str):
            output.append(entry)
            continue
        members = groups[entry]
        name, nets, parameters, _, original = members[0]
        written += 1
        if len(members) == 1:
            output.append(original)
            continue
        merged = dict(parameters)
        # junction areas and perimeters, each side summed and shared out over the copies
        for term in SIDE_TERMS:
            if term not in parameters:
                continue
            total = 0.0
            for _, member_nets, member_parameters, member_where, _ in members:
                side = term if member_nets[0] == nets[0] else SIDE_TERMS[term]
                if side not in member_parameters:
                    raise NetlistError(f"{member_where}: {side} missing where {term} is given")
                total += number(member_parameters[side], member_where)
            merged[term] = f"{total / len(members):.6g}"
        if "m" in merged:
            raise NetlistError(f"{members[0][3]}: an extracted device already has m")
        merged["m"] = str(len(members))
        model = entry[-5]
        text = " ".join(f"{key}={value}" for key, value in merged.items())
        output.append(f"{name} {' '.join(nets)} {model} {text}")
    return output, read, dropped, written


def reduce_netlist(text, cell, source):
    """The netlist with the named subcircuit reduced, and the counts."""
    lines = join_continuations(text.splitlines(), source)
    output = []
    body = None
    counts = None
    for number_, line in lines:
        lowered = line.strip().lower()
        if lowered.startswith(".subckt "):
            if body is not None:
                raise NetlistError(f"{source}:{number_}: .subckt inside .subckt")
            words = line.split()
            if len(words) < 2:
                raise NetlistError(f"{source}:{number_}: .subckt without a name")
            output.append(line)
            if words[1].lower() == cell.lower():
                if counts is not None:
                    raise NetlistError(f"{source}:{number_}: {cell} defined twice")
                body = []
            continue
        if lowered.startswith(".ends"):
            if body is not None:
                reduced, read, dropped, written = reduce_cell(body, source)
                output.extend(reduced)
                counts = (read, dropped, written)
                body = None
            output.append(line)
            continue
        if body is not None:
            body.append((number_, line))
        else:
            output.append(line)
    if body is not None:
        raise NetlistError(f"{source}: {cell} has no .ends")
    if counts is None:
        raise NetlistError(f"{source}: no subcircuit {cell}")
    if counts[0] == 0:
        raise NetlistError(f"{source}: {cell} holds no kit MOS device")
    return "\n".join(output) + "\n", counts


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="flat extracted netlist, as signoff extract writes it")
    parser.add_argument("cell", help="subcircuit to reduce")
    parser.add_argument("output", help="reduced netlist")
    options = parser.parse_args(arguments)
    source = pathlib.Path(options.netlist)
    try:
        if not source.is_file():
            raise NetlistError(f"{source}: no such netlist")
        print(f"reducing {options.cell} in {source}", flush=True)
        text, (read, dropped, written) = reduce_netlist(source.read_text(), options.cell, str(source))
    except NetlistError as error:
        print(f"reduce_netlist: {error}", file=sys.stderr)
        return 1
    header = f"* {options.cell} from {source}, shorted dummies dropped and parallel devices merged by scripts/reduce_netlist.py\n"
    pathlib.Path(options.output).write_text(header + text)
    print(f"{read} MOS devices read, {dropped} shorted dummies dropped, {written} written", flush=True)
    print(f"wrote {options.output}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
