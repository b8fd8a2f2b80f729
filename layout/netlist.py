#!/usr/bin/env python3
import re
import sys

MODELS = {"sg13_lv_nmos": ("d", "g", "s", "b"), "sg13_lv_pmos": ("d", "g", "s", "b"), "rhigh": ("r1", "r2", "b")}
SCALE = {"": 1e6, "m": 1e3, "u": 1.0, "n": 1e-3, "p": 1e-6}


class NetlistError(Exception):
    pass


def microns(text):
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([munp]?)", text.lower())
    if not match:
        raise NetlistError(f"bad size {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def read_subckts(paths):
    subckts = {}
    current = None
    for path in paths:
        with open(path) as handle:
            lines = handle.read().splitlines()
        for number, raw in enumerate(lines, 1):
            line = raw.split("$")[0].strip()
            if not line or line.startswith("*"):
                continue
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                if current is not None or len(words) < 2:
                    raise NetlistError(f"{path}:{number}: bad .subckt")
                current = {"ports": words[2:], "elements": []}
                subckts[words[1]] = current
            elif keyword == ".ends":
                if current is None:
                    raise NetlistError(f"{path}:{number}: .ends without .subckt")
                current = None
            elif keyword.startswith("."):
                continue
            elif current is None:
                raise NetlistError(f"{path}:{number}: element outside a subcircuit")
            else:
                current["elements"].append((path, number, words))
        if current is not None:
            raise NetlistError(f"{path}: .subckt without .ends")
    return subckts


def flatten(subckts, top):
    if top not in subckts:
        raise NetlistError(f"no subcircuit {top}")
    devices = []

    def walk(name, prefix, netmap):
        for path, number, words in subckts[name]["elements"]:
            kind = words[0][0].lower()
            if kind == "c":
                continue
            if kind != "x":
                raise NetlistError(f"{path}:{number}: element {words[0]} can't be drawn")
            nodes = [word for word in words[1:] if "=" not in word]
            params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            model = nodes.pop()
            nets = [netmap.get(node, prefix + node) for node in nodes]
            instance = prefix + words[0]
            if model in subckts:
                ports = subckts[model]["ports"]
                if len(ports) != len(nets):
                    raise NetlistError(f"{path}:{number}: {words[0]} has {len(nets)} nodes, {model} {len(ports)}")
                walk(model, instance + "/", dict(zip(ports, nets)))
            elif model in MODELS:
                if len(nets) != len(MODELS[model]):
                    raise NetlistError(f"{path}:{number}: {words[0]} needs {len(MODELS[model])} nodes")
                if "w" not in params or "l" not in params:
                    raise NetlistError(f"{path}:{number}: {words[0]} has no w or l")
                device = {"name": instance, "model": model, "w": microns(params["w"]), "l": microns(params["l"])}
                device.update(zip(MODELS[model], nets))
                devices.append(device)
            else:
                raise NetlistError(f"{path}:{number}: unknown model {model}")

    walk(top, "", {port: port for port in subckts[top]["ports"]})
    return subckts[top]["ports"], devices


def tcl(ports, devices):
    lines = ["set ports {" + " ".join(ports) + "}", "set devices {"]
    for device in devices:
        fields = " ".join(f"{key} {value:g}" if isinstance(value, float) else f"{key} {value}" for key, value in device.items())
        lines.append("    {" + fields + "}")
    lines.append("}")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) < 3:
        print("usage: netlist.py TOP FILE.sp ...", file=sys.stderr)
        return 2
    try:
        ports, devices = flatten(read_subckts(argv[2:]), argv[1])
    except (OSError, NetlistError) as error:
        print(f"netlist.py: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(tcl(ports, devices))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
