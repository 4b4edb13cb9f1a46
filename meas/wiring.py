"""The drawn slice's wiring, read from its extracted netlist and placed on the schematic's nets."""

from .table import MeasureError

def statements(text):
    """SPICE lines with continuations joined and comments dropped, in lower case."""
    joined = []
    for line in text.lower().splitlines():
        line = line.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return [line.split() for line in joined]


def subcircuits(text):
    """Ports and element lines of every subcircuit, by name."""
    found, name = {}, None
    for words in statements(text):
        if words[0] == ".subckt":
            name = words[1]
            found[name] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            name = None
        elif name is not None:
            found[name][1].append(words)
    return found


def nodes(cells, top):
    """Every net of the top subcircuit, flattened, named as ngspice names it below an instance:
    a net of a subcircuit takes the name of the highest level that it reaches, and the levels
    between are joined by dots."""
    if top not in cells:
        raise MeasureError(f"the netlist has no subcircuit {top}")
    found = set()

    def walk(name, prefix, bound):
        ports, body = cells[name]
        for words in body:
            if not words[0].startswith("x"):
                continue
            model = [word for word in words[1:] if "=" not in word][-1]
            terminals = words[1:words.index(model)]
            local = [bound.get(net, prefix + net) for net in terminals]
            found.update(local)
            if model in cells:
                walk(model, f"{prefix}{words[0]}.", dict(zip(cells[model][0], local)))

    walk(top, "", {port: port for port in cells[top][0]})
    return found - set(cells[top][0])


def extracted_capacitors(text, cell="slice"):
    """Ports of the extracted cell and its capacitors as (net, net, farad)."""
    ports, capacitors = None, []
    for words in statements(text):
        if words[0] == ".subckt" and words[1] == cell:
            ports = words[2:]
        elif words[0].startswith("c") and len(words) >= 4:
            try:
                capacitors.append((words[1], words[2], float(words[3])))
            except ValueError:
                raise MeasureError(f"extracted capacitor {words[0]} has no value: {' '.join(words)}") from None
    if ports is None:
        raise MeasureError(f"the extracted netlist has no subcircuit {cell}")
    if not capacitors:
        raise MeasureError("the extracted netlist holds no capacitor")
    return ports, capacitors


def annotate(extracted, schematic, instances, ground="0"):
    """Wire loads (cparasitic) that place the extracted wiring on each instance of the slice.

    instances maps an instance name (xcu) to its nets in port order. An extracted net that the
    schematic also has, by its hierarchical name (xp_o2p is xp.o2p), keeps its capacitors; the
    rest are the pieces that only the layout has (the folded loads' joints, unnamed tails), and
    their capacitors go to ground from the named end. Returns the lines and the share of the
    extracted capacitance that lost one end in this way.
    """
    ports, capacitors = extracted_capacitors(extracted)
    known = nodes(subcircuits(schematic), "slice")
    lines, total, moved = [], 0.0, 0.0
    for instance, nets in instances.items():
        if len(nets) != len(ports):
            raise MeasureError(f"{instance} has {len(nets)} nets where the slice has {len(ports)} ports")
        bound = dict(zip(ports, (net.lower() for net in nets)))

        def place(net):
            if net in bound:
                return bound[net]
            dotted = net.replace("_", ".")
            return f"{instance}.{dotted}" if dotted in known else None

        for index, (first, second, farad) in enumerate(capacitors):
            ends = [place(first), place(second)]
            total += farad
            if ends[0] is None and ends[1] is None:
                moved += farad
                continue
            if None in ends:
                moved += farad
                ends = [ground if end is None else end for end in ends]
            if ends[0] != ends[1]:
                lines.append(f"XW{instance}{index} {ends[0]} {ends[1]} cparasitic c={farad:.6g}")
    return lines, moved / total
