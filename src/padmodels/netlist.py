# Kit netlist reading and preparation

import re
from pathlib import Path

from .errors import KitError


def logical_lines(path):
    """(first line number, text) of each SPICE line, with '+' continuations joined."""
    path = Path(path)
    if not path.is_file():
        raise KitError("netlist not found", path)
    joined = []
    for number, line in enumerate(path.read_text(errors="replace").split("\n"), 1):
        if line.startswith("+") and joined:
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:])
        else:
            joined.append((number, line))
    return joined


def subcircuit_ports(path):
    """{subcircuit name: [ports]} of a netlist, in the order of the .subckt line."""
    found = {}
    for number, line in logical_lines(path):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if len(words) < 2:
                raise KitError(".subckt line has no name", path, number)
            found[words[1]] = [word for word in words[2:] if "=" not in word]
    return found


def ports(path, cell):
    found = subcircuit_ports(path)
    if cell not in found:
        raise KitError(f"netlist has no .subckt {cell}", path)
    return found[cell]


# sg13g2: antenna diode without transit time
DIODE_PREFIX = "padmodels_"


def _model_card(text, name, path):
    match = re.search(rf"^\.model\s+{name}\s+d\s*\((.*?)\)\s*$", text, re.I | re.M)
    if not match:
        raise KitError(f"no .model {name} D card", path)
    return match[1]


def sg13g2_diode_copies(diodes_lib):
    """Project copies of the kit's dantenna subcircuit and its models, with tt=0."""
    text = Path(diodes_lib).read_text(errors="replace")
    block = re.search(r"^\.subckt\s+dantenna\s+1\s+2\s*$(.*?)^\.ends\s+dantenna", text, re.I | re.M | re.S)
    if not block:
        raise KitError("no .subckt dantenna", diodes_lib)
    lines, models = [], []
    for line in block[1].strip().split("\n"):
        words = line.split()
        if words and words[0][0] in "Dd":
            model = words[3]
            card = _model_card(text, model, diodes_lib)
            if re.search(r"\btt\s*=", card, re.I):
                card = re.sub(r"\btt\s*=\s*[^\s)]+", "tt=0", card, flags=re.I)
            models.append(f".model {DIODE_PREFIX}{model} D ({card})")
            words[3] = DIODE_PREFIX + model
            line = " ".join(words)
        lines.append(line)
    return "\n".join([*models, f".subckt {DIODE_PREFIX}dantenna 1 2", *lines, f".ends {DIODE_PREFIX}dantenna"])


SG13G2_REASON = """\
* Prepared copy of the sg13g2_io netlist.
* Every dantenna instance calls a project copy of the kit's dantenna subcircuit whose
* darea and dperim models carry tt=0 instead of tt=7.009E-007. With the kit's 700 ns
* transit time ngspice stops with "Timestep too small" at the diode's internal node in
* the quiet tail after an edge. The kit notes that the model is made for the reverse
* direction, where the transit time does not act. Every other card is the kit's own.
* Made by padmodels.netlist.prepare_sg13g2 from the files named below.
"""


def prepare_sg13g2(kit_netlist, diodes_lib, out, patch=None):
    """Write the prepared sg13g2 netlist; returns its path."""
    kit_netlist, out = Path(kit_netlist), Path(out)
    text = kit_netlist.read_text(errors="replace")
    count = 0

    def swap(match):
        nonlocal count
        count += 1
        return f"{match[1]}{DIODE_PREFIX}dantenna{match[2]}"

    body = re.sub(r"(?im)^(x\S*\s+\S+\s+\S+\s+)dantenna(\s)", swap, text)
    if count == 0:
        raise KitError("no dantenna instance to prepare", kit_netlist)
    if patch:
        body = patch(body)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(f"{SG13G2_REASON}* netlist: {kit_netlist}\n* diode models: {diodes_lib}\n"
                   f"* dantenna instances swapped: {count}\n\n{sg13g2_diode_copies(diodes_lib)}\n\n{body}")
    return out
