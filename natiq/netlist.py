# ---------------------------------------------------------------------------
# natiq/netlist.py  parallel-device merge of an extracted netlist
# ---------------------------------------------------------------------------
"""Magic writes every finger and every MIM unit of the drawn DTC as its own instance, and each
kit MIM unit carries two internal nodes of series resistance. Simulated as written, the DTC
takes six to seven times the CPU time of its schematic. Merging devices that share every
terminal, model and size into one instance with m, and dropping MIM dummies whose plates are
both on one net, leaves the circuit unchanged: the wiring capacitors are kept as extracted,
and the diffusion areas and perimeters of merged fingers are averaged, which is exact because
junction charge is linear in them. Where a merged device has the terminals of exactly one
schematic device, it takes that device's name and drain side, so that benches can find it."""
import argparse
import sys
from pathlib import Path

MOS_PERIMETERS = ("ad", "as", "pd", "ps")


class NetlistError(ValueError):
    pass


def _instance(line):
    fields = line.split()
    models = [index for index, field in enumerate(fields) if field.startswith("sky130_fd_pr__")]
    if len(models) != 1:
        raise NetlistError(f"no kit device in instance line: {line}")
    model_index = models[0]
    nodes = fields[1:model_index]
    model = fields[model_index]
    params = {}
    for field in fields[model_index + 1:]:
        name, equals, value = field.partition("=")
        if not equals or not value:
            raise NetlistError(f"unreadable parameter '{field}' in: {line}")
        params[name.lower()] = value
    if "m" in params or "mult" in params:
        raise NetlistError(f"instance already multiplied: {line}")
    if "w" not in params or "l" not in params:
        raise NetlistError(f"instance without w and l: {line}")
    return nodes, model, params


def _key(nodes, model, params):
    """Merge key with source and drain in a fixed order; perimeters follow the swap."""
    if "cap_mim" in model:
        if len(nodes) != 2:
            raise NetlistError(f"{model} with {len(nodes)} nodes")
        return (model, tuple(nodes), params["w"], params["l"]), params
    if len(nodes) != 4:
        raise NetlistError(f"{model} with {len(nodes)} nodes")
    missing = [name for name in MOS_PERIMETERS if name not in params]
    if missing:
        raise NetlistError(f"{model} without {', '.join(missing)}")
    drain, gate, source, bulk = nodes
    if drain > source:
        drain, source = source, drain
        params = dict(params, ad=params["as"], pd=params["ps"], **{"as": params["ad"], "ps": params["pd"]})
    return (model, (drain, gate, source, bulk), params["w"], params["l"]), params


def _schematic_devices(text):
    """Schematic device names by model and terminals, with their drains; ambiguous ones left out."""
    found, seen = {}, set()
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        models = [index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__")]
        if len(models) != 1:
            continue
        nodes, model = words[1:models[0]], words[models[0]]
        if "cap_mim" in model:
            key = (model, tuple(nodes))
            drain = None
        elif len(nodes) == 4:
            key = (model, frozenset((nodes[0], nodes[2])), nodes[1], nodes[3])
            drain = nodes[0]
        else:
            continue
        if key in seen:
            found.pop(key, None)
        else:
            found[key] = (words[0], drain)
        seen.add(key)
    return found


def _schematic_key(model, nodes):
    if "cap_mim" in model:
        return (model, tuple(nodes))
    return (model, frozenset((nodes[0], nodes[2])), nodes[1], nodes[3])


def merge_parallel(text, schematic=""):
    """Text of the netlist with parallel devices merged and shorted MIM dummies dropped, named
    after the schematic's devices where the terminals match one."""
    head, groups, tail = [], {}, []
    inside = False
    for line in text.splitlines():
        word = line.split()[0].lower() if line.split() else ""
        if word == ".subckt":
            if inside or groups:
                raise NetlistError("more than one subcircuit in the netlist")
            inside = True
            head.append(line)
        elif word == ".ends":
            inside = False
            tail.append(line)
        elif word.startswith("x") and inside:
            nodes, model, params = _instance(line)
            if "cap_mim" in model and nodes[0] == nodes[1]:
                continue
            key, params = _key(nodes, model, params)
            groups.setdefault(key, []).append(params)
        elif word.startswith("+"):
            raise NetlistError("continuation lines are not read")
        elif inside:
            head.append(line)
        else:
            (tail if tail else head).append(line)
    if not groups or not tail:
        raise NetlistError("no subcircuit with kit devices in the netlist")

    devices = _schematic_devices(schematic)
    claims = {}
    for key in groups:
        claims.setdefault(_schematic_key(key[0], key[1]), []).append(key)

    merged = []
    for index, ((model, nodes, width, length), members) in enumerate(groups.items()):
        count = len(members)
        name, drain = f"X{index}", None
        match = devices.get(_schematic_key(model, nodes))
        if match and len(claims[_schematic_key(model, nodes)]) == 1:
            name, drain = match
        perimeters = {key: sum(float(member[key]) for member in members) / count
                      for key in MOS_PERIMETERS} if "cap_mim" not in model else {}
        if drain is not None and drain != nodes[0]:
            nodes = (nodes[2], nodes[1], nodes[0], nodes[3])
            perimeters = dict(ad=perimeters["as"], pd=perimeters["ps"], **{"as": perimeters["ad"], "ps": perimeters["pd"]})
        line = f"{name} {' '.join(nodes)} {model} w={width} l={length}"
        if perimeters:
            line += "".join(f" {key}={perimeters[key]:.6g}" for key in MOS_PERIMETERS)
        if count > 1:
            line += f" m={count}"
        merged.append(line)
    return "\n".join(head + merged + tail) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m natiq.netlist")
    parser.add_argument("extracted", type=Path)
    parser.add_argument("merged", type=Path)
    parser.add_argument("--schematic", type=Path, help="the cell's schematic, whose device names are kept")
    arguments = parser.parse_args(argv)
    try:
        schematic = arguments.schematic.read_text() if arguments.schematic else ""
        text = merge_parallel(arguments.extracted.read_text(), schematic)
    except (OSError, NetlistError) as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 1
    arguments.merged.write_text(f"* {arguments.merged.name}: written by natiq/netlist.py from "
                                f"{arguments.extracted}\n" + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
