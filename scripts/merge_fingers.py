import argparse
import os
import re
import sys
from collections import OrderedDict
from pathlib import Path

JUNCTION = ("ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
KIT_MODELS = "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_parm.lib"
PSP_CARDS = {"sg13_lv_nmos": "sg13g2_lv_nmos_psp", "sg13_lv_pmos": "sg13g2_lv_pmos_psp"}
MICRON = 1e-6


def parse_value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


# OUTER FRINGE OF THE KIT'S MODELS
# The kit's PSP cards set cfrw to a constant over ng, so a device of ng fingers keeps the outer
# fringe of one finger only, where ng separate fingers keep ng. Read the constant, dwq and wvaro
# from the cards, and stop when they take another form: with wvaro at 0 the width that PSP gives
# the fringe is the finger's plus dwq.
def read_fringe(models):
    text = models.read_text()
    fringe = {}
    for device, card in PSP_CARDS.items():
        found = re.search(rf"^\.model\s+{card}\s.*?(?=^\s*$|^\.model|\Z)", text, re.M | re.S | re.I)
        if not found:
            raise SystemExit(f"merge_fingers: no model {card} in {models}")
        params = {key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*('[^']*'|\S+)", found.group(0))}
        per_finger = re.fullmatch(r"'\s*([-+0-9.eE]+)\s*/\s*ng\s*'", params.get("cfrw", ""))
        try:
            width_offset = float(params["dwq"])
            width_variation = float(params["wvaro"])
        except (KeyError, ValueError):
            per_finger = None
        if not per_finger or width_variation != 0.0:
            raise SystemExit(f"merge_fingers: {card} in {models} has cfrw, dwq or wvaro in a form this "
                             "script does not know")
        fringe[device] = (float(per_finger.group(1)), width_offset)
    return fringe


def read_transistor(fields):
    drain, gate, source, body, model = fields[1:6]
    params = OrderedDict(field.split("=", 1) for field in fields[6:])

    # one orientation for both ends, with the junctions following their terminal
    if drain > source:
        drain, source = source, drain
        params = OrderedDict((SWAPPED.get(key, key), value) for key, value in params.items())

    shape = tuple((key, value) for key, value in params.items() if key not in JUNCTION + ("w",))
    sizes = {key: parse_value(params[key]) for key in JUNCTION + ("w",)}
    return (drain, gate, source, body, model, params["w"], shape), sizes


def merge(lines, fringe):
    header, elements, groups = [], [], OrderedDict()
    dropped = 0

    for line in lines:
        fields = line.split()
        is_transistor = line[:1] in "Xx" and len(fields) > 5 and "mos" in fields[5]
        if not is_transistor:
            (elements if elements or line[:1] not in "*." else header).append(line)
            continue

        # every terminal on one net carries no current and no charge between nets
        if len(set(fields[1:5])) == 1:
            dropped += 1
            continue

        key, sizes = read_transistor(fields)
        group = groups.setdefault(key, {"count": 0, **{name: 0.0 for name in sizes}})
        group["count"] += 1
        for name, value in sizes.items():
            group[name] += value
        if not elements:
            elements.append(None)

    # MERGED DEVICES
    # They stand where the first transistor stood, each with its total width and junctions.
    devices, capacitors = [], []
    for index, (key, group) in enumerate(groups.items()):
        drain, gate, source, body, model, finger_width, shape = key
        count = group["count"]
        junction = " ".join(f"{name}={group[name]:.6g}" for name in JUNCTION)
        shape_text = " ".join(f"{name}={value}" for name, value in shape)
        devices.append(f"XM{index} {drain} {gate} {source} {body} {model} w={group['w'] * 1e6:.6g}u "
                       f"{junction} {shape_text} ng={count}\n")
        if count == 1:
            continue
        if model not in fringe:
            raise SystemExit(f"merge_fingers: no outer fringe known for {model}")
        # every finger but the one the model keeps, on each side
        per_finger, width_offset = fringe[model]
        missing = (count - 1) * per_finger * (parse_value(finger_width) + width_offset) / MICRON
        for side, node in (("drain", drain), ("source", source)):
            if node != gate:
                capacitors.append(f"Cfringe_{side}{index} {gate} {node} {missing:.6g}\n")

    position = elements.index(None)
    elements[position:position + 1] = devices + capacitors
    return header, elements, dropped, sum(group["count"] for group in groups.values()), len(capacitors)


def main():
    parser = argparse.ArgumentParser(description="Merge the parallel fingers of Magic's extraction into one "
                                                 "device each, with the outer fringe of every finger")
    parser.add_argument("extracted", type=Path)
    parser.add_argument("merged", type=Path)
    parser.add_argument("--models", type=Path, default=Path(os.environ.get("PDK_ROOT", "/")) / KIT_MODELS,
                        help="the kit's sg13g2_moslv_parm.lib")
    args = parser.parse_args()

    fringe = read_fringe(args.models)
    lines = args.extracted.read_text().splitlines(keepends=True)
    header, elements, dropped, fingers, capacitors = merge(lines, fringe)
    merged = sum(1 for line in elements if line.startswith("XM"))
    note = (f"* generated by scripts/merge_fingers.py from {args.extracted}: {fingers} fingers in "
            f"{merged} devices of ng fingers, {capacitors} capacitors for the outer fringe that ng drops, "
            f"{dropped} dummies with every terminal on one net left out\n")
    args.merged.parent.mkdir(parents=True, exist_ok=True)
    args.merged.write_text(header[0] + note + "".join(header[1:]) + "".join(elements))
    print(note[2:].strip(), file=sys.stderr)


if __name__ == "__main__":
    main()
