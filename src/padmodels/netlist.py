# Kit netlist reading and preparation

import re
from pathlib import Path

from .errors import KitError
from .output import write_text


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
* direction, where the transit time does not act.
* The substrate node sub! of a subcircuit with an iovss port is tied to iovss. ngspice
* treats sub! as a local node, so the rppd resistor of the secondary protection would
* leave it floating and the DC operating point of every pad with a receive path fails
* on a singular matrix. The P+ guard rings of these subcircuits tie the substrate to
* iovss. Every other card is the kit's own.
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
    body, tied = tie_substrate(body)
    if not tied:
        raise KitError("no subcircuit with an iovss port uses sub!", kit_netlist)
    return _write(out, body, patch, f"{SG13G2_REASON}* netlist: {kit_netlist}\n* diode models: {diodes_lib}\n"
                  f"* dantenna instances swapped: {count}\n* substrate tied to iovss in: {', '.join(tied)}\n\n"
                  f"{sg13g2_diode_copies(diodes_lib)}")


def tie_substrate(text):
    """The netlist with sub! replaced by iovss inside every subcircuit that has an iovss port."""
    tied, lines, ports = [], [], None
    for line in text.split("\n"):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            ports, name = words[2:], words[1]
        elif words and words[0].lower() == ".ends":
            ports = None
        elif ports and "iovss" in ports and re.search(r"(?<!\S)sub!(?!\S)", line):
            line = re.sub(r"(?<!\S)sub!(?!\S)", "iovss", line)
            if name not in tied:
                tied.append(name)
        lines.append(line)
    return "\n".join(lines), tied


def _write(out, body, patch, header):
    """Write a prepared netlist, after the patch of a planted fault where one is given."""
    if patch:
        body = patch(body)
    return write_text(out, f"{header}\n\n{body}")


# sky130: input-path ESD transistor without a model bin
SKY130_ESD = "sky130_fd_pr__esd_nfet_g5v0d10v5"
SKY130_NFET = "sky130_fd_pr__nfet_g5v0d10v5"
SKY130_SIZE = (5.4, 0.6)
SKY130_SWAPS = 2

SKY130_REASON = """\
* Prepared copy of the sky130_fd_io netlist.
* Every sky130_fd_pr__esd_nfet_g5v0d10v5 instance at w=5.4 l=0.6 calls sky130_fd_pr__nfet_g5v0d10v5
* of the same width and length instead. The combined models give the ESD transistor no bin below
* a width of 17.5 um, so ngspice stops at these instances with "could not find a valid modelname".
* One of them is the gate-grounded clamp of sky130_fd_io__signal_5_sym_hv_local_5term, which the
* GPIO input path places twice. The other is the same clamp in the SIO cell. Every other card is
* the kit's own.
* Made by padmodels.netlist.prepare_sky130 from the files named below.
"""


def _model_files(models_lib):
    """Every file that the sections of a combined model library include, nested includes followed."""
    found, waiting = [], [Path(models_lib)]
    while waiting:
        path = waiting.pop()
        if path in found:
            continue
        if not path.is_file():
            raise KitError("model file not found", path)
        found.append(path)
        for line in path.read_text(errors="replace").split("\n"):
            words = line.split()
            if len(words) >= 2 and words[0].lower() in (".include", ".inc"):
                waiting.append((path.parent / words[1].strip("'\"")).resolve())
    return found


def model_bins(models_lib, subcircuit):
    """(lmin, lmax, wmin, wmax) in metres of every bin of the model that a model subcircuit calls."""
    files = _model_files(models_lib)
    texts = [(path, path.read_text(errors="replace")) for path in files]
    model = None
    for path, text in texts:
        block = re.search(rf"^\.subckt\s+{re.escape(subcircuit)}\s.*?^\.ends", text, re.I | re.M | re.S)
        if block:
            device = re.search(r"^m\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)", block[0], re.I | re.M)
            if not device:
                raise KitError(f"subcircuit {subcircuit} holds no transistor", path)
            model = device[1]
            break
    if model is None:
        raise KitError(f"no .subckt {subcircuit} in the model files", models_lib)
    bins = []
    for path, text in texts:
        for card in re.finditer(rf"^\.model\s+{re.escape(model)}\.\d+\s+[np]mos\b(.*?)(?=^\.model|^\.end|\Z)",
                                text, re.I | re.M | re.S):
            bounds = {}
            for key in ("lmin", "lmax", "wmin", "wmax"):
                value = re.search(rf"\b{key}\s*=\s*([-+\d.eE]+)", card[1], re.I)
                if not value:
                    raise KitError(f"a bin of model {model} has no {key}", path)
                bounds[key] = float(value[1])
            bins.append((bounds["lmin"], bounds["lmax"], bounds["wmin"], bounds["wmax"]))
    return bins


def _covers(bins, width, length):
    return any(lmin <= length <= lmax and wmin <= width <= wmax for lmin, lmax, wmin, wmax in bins)


def prepare_sky130(kit_netlist, models_lib, out, patch=None):
    """Write the prepared sky130 netlist; returns its path."""
    kit_netlist, out = Path(kit_netlist), Path(out)
    width, length = SKY130_SIZE
    if not kit_netlist.is_file():
        raise KitError("netlist not found", kit_netlist)

    # Check the bins before changing anything
    # The models scale instance sizes by 1u (.option scale), so the bins are compared in metres.
    if _covers(model_bins(models_lib, SKY130_ESD), width * 1e-6, length * 1e-6):
        raise KitError(f"the models now have a {SKY130_ESD} bin at w={width} l={length}; "
                       "the netlist needs no preparation", models_lib)
    if not _covers(model_bins(models_lib, SKY130_NFET), width * 1e-6, length * 1e-6):
        raise KitError(f"the models have no {SKY130_NFET} bin at w={width} l={length} either", models_lib)

    # Swap the model name on the matching instances
    text = kit_netlist.read_text(errors="replace")
    count = 0

    def size(line, key):
        match = re.search(rf"\s{key}=([-+\d.eE]+)", line, re.I)
        return float(match[1]) if match else None

    def swap(match):
        nonlocal count
        line = match[0]
        if size(line, "w") == width and size(line, "l") == length:
            count += 1
            return line.replace(f" {SKY130_ESD} ", f" {SKY130_NFET} ", 1)
        return line

    body = re.sub(rf"(?im)^x\S*\s[^\n]*\s{SKY130_ESD}\s[^\n]*(?:\n\+[^\n]*)*", swap, text)
    if count != SKY130_SWAPS:
        raise KitError(f"expected {SKY130_SWAPS} {SKY130_ESD} instances at w={width} l={length}, found {count}",
                       kit_netlist)
    return _write(out, body, patch, f"{SKY130_REASON}* netlist: {kit_netlist}\n* models: {models_lib}\n"
                  f"* {SKY130_ESD} instances swapped: {count}")
