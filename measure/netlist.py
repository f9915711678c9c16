"""Flattening of a SPICE subcircuit hierarchy into the device terminals ngspice names."""

from .checks import MeasureError, parse_number

_GROUNDS = {"0", "gnd"}


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise MeasureError(f"continuation line with nothing before it: {raw!r}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """Dictionary name -> (ports, instance lines) of every .subckt in a netlist."""
    found = {}
    current = None
    for line in _logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise MeasureError(f"nested .subckt {words[1]}")
            ports = [word.lower() for word in words[2:] if "=" not in word]
            current = (words[1].lower(), ports, [])
        elif keyword == ".ends":
            if current is None:
                raise MeasureError(".ends without .subckt")
            name, ports, body = current
            if name not in found:
                found[name] = (ports, body)
            current = None
        elif current is not None:
            current[2].append(line)
    if current is not None:
        raise MeasureError(f".subckt {current[0]} has no .ends")
    return found


def devices(text, top, instance, connections, model):
    """Terminal nets, as ngspice names them, of every instance of subcircuit `model`
    below instance `instance` of subcircuit `top`, whose ports meet the deck's nets
    `connections`.

    Returns a dictionary instance path -> list of net names in the model's port order.
    """
    library = subcircuits(text)
    top = top.lower()
    model = model.lower()
    if top not in library:
        raise MeasureError(f"subcircuit {top} is not in the netlist")
    result = {}

    def walk(name, path, nets):
        ports, body = library[name]
        local = dict(zip(ports, nets))
        for line in body:
            words = line.split()
            if not words[0].lower().startswith("x"):
                continue
            positional = [word for word in words[1:] if "=" not in word]
            child = positional[-1].lower()
            child_path = f"{path}.{words[0].lower()}"
            child_nets = []
            for net in positional[:-1]:
                net = net.lower()
                if net in _GROUNDS:
                    child_nets.append("0")
                elif net in local:
                    child_nets.append(local[net])
                else:
                    child_nets.append(f"{path}.{net}")
            if child == model:
                result[child_path] = child_nets
            elif child in library:
                if len(child_nets) != len(library[child][0]):
                    raise MeasureError(f"{child_path} has {len(child_nets)} nets for {child}'s {len(library[child][0])} ports")
                walk(child, child_path, child_nets)

    ports = library[top][0]
    if len(connections) != len(ports):
        raise MeasureError(f"{instance} has {len(connections)} nets for {top}'s {len(ports)} ports")
    walk(top, instance.lower(), ["0" if net.lower() in _GROUNDS else net.lower() for net in connections])
    if not result:
        raise MeasureError(f"no {model} below {instance}")
    return result


_SCALES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def spice_value(word):
    """A SPICE number such as 4.7e-15 or 0.2228f, in base units."""
    text = word.lower()
    scale = 1.0
    if text and text[-1] in _SCALES:
        scale = _SCALES[text[-1]]
        text = text[:-1]
    return parse_number(text, f"value {word!r}") * scale


def capacitances(text, subckt):
    """Sum of the two-terminal capacitors in subcircuit `subckt` between each pair of nets, in F.

    Returns a dictionary (net, net) -> farads, each pair in sorted order. A capacitor from a net
    to itself is left out.
    """
    library = subcircuits(text)
    if subckt.lower() not in library:
        raise MeasureError(f"subcircuit {subckt} is not in the netlist")
    pairs = {}
    for line in library[subckt.lower()][1]:
        words = line.split()
        if not words[0].lower().startswith("c"):
            continue
        if len(words) != 4:
            raise MeasureError(f"capacitor line not of the form C NAME NET NET VALUE: {line!r}")
        first, second = sorted((words[1].lower(), words[2].lower()))
        if first == second:
            continue
        pairs[(first, second)] = pairs.get((first, second), 0.0) + spice_value(words[3])
    return pairs
