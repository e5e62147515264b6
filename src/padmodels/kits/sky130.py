# sky130_fd_io kit

import math
from importlib import resources
from pathlib import Path
from string import Template

from .. import kitlib, netlist
from ..errors import KitError
from . import Kit, root


class Sky130(Kit):
    def __init__(self):
        super().__init__("sky130")

    def environment(self):
        return {"PDK": self.data["kit"]["root"], "PDK_ROOT": str(root())}

    def spiceinit(self):
        return self.path("spiceinit").read_text()

    def header(self, corner, options=""):
        text = resources.files("padmodels.decks").joinpath(self.data["kit"]["header"]).read_text()
        sections = {f"{key}_section": value for key, value in corner.sections.items()}
        return Template(text).substitute(models=self.path("models"), temperature=corner.temperature,
                                         options=options or "", **sections)

    def prepare(self, out, patch=None):
        return netlist.prepare_sky130(self.path("netlist"), self.path("models"), out, patch)

    def netlist(self, kind, build, progress=print):
        """Path of the netlist to simulate: the prepared schematic or the prepared extracted layout."""
        build = Path(build)
        if kind == "schematic":
            return self.prepare(build / "netlist" / "sky130_fd_io.prepared.spice")
        if kind == "extracted":
            from ..extraction import extract
            return extract(self, build, self.data["pads"]["proof"][0], progress).netlist
        raise KitError(f"netlist {kind!r} is neither schematic nor extracted")

    @property
    def sessions(self):
        """Points a session below and from a load, from the kit data file."""
        entry = self.data.get("sessions", {})
        try:
            found = {"below": float(entry["below"]), "light": int(entry["light"]), "heavy": int(entry["heavy"])}
        except (KeyError, TypeError, ValueError):
            raise KitError("the kit data file's [sessions] needs below (farads), light and heavy (counts)") from None
        if found["light"] < 1 or found["heavy"] < 1 or found["below"] <= 0:
            raise KitError(f"the kit data file's [sessions] holds {entry}, not positive counts and a load")
        return found

    def session_points(self, load):
        """Points a session for a point at this load, in farads."""
        sessions = self.sessions
        return sessions["light"] if load < sessions["below"] else sessions["heavy"]

    @property
    def options(self):
        """ngspice options of every sky130 deck, from the kit data file."""
        return self.data["kit"].get("options", "")

    def pad(self, name):
        # The GPIO Liberty puts DM[2:0] inside a bus group, which the base reader does not enter, so
        # their directions and related supplies are taken here from the bus and its member pins.
        found = super().pad(name)
        path, library = self.library(self.corners[0])
        cell = library.first("cell", name)
        for bus in cell.all("bus"):
            for pin in bus.all("pin"):
                power = pin.attributes.get("related_power_pin", bus.attributes.get("related_power_pin"))
                ground = pin.attributes.get("related_ground_pin", bus.attributes.get("related_ground_pin"))
                if power not in found.supplies or ground not in found.supplies:
                    raise KitError(f"pin {pin.name} of bus {bus.name} has no related power and ground pg_pin",
                                   path, pin.line)
                found.levels[pin.name] = (power, ground)
                found.directions[pin.name] = pin.attributes.get("direction", bus.attributes.get("direction", ""))
        missing = [port for port in found.ports if found.roles[port] != "supply" and port not in found.levels]
        if missing:
            raise KitError(f"ports {', '.join(missing)} of {name} have no pin in the kit Liberty", path)
        return found

    def load_index(self, corner_name):
        """The PAD load index of the proof pad in a corner's kit library.

        A timing table must sit at the pin's capacitance and an internal-power table at the external load alone,
        unless the kit data file lists its offset with the count of such tables at that corner."""
        path, library = self.library(corner_name)
        pad = self.data["pads"]["proof"][0]
        pin = next(port for port, entry in self.data["roles"].items() if entry["role"] == "pad")
        index = kitlib.load_index(library, pad, pin, path)

        # Hold every other offset to the kit data file's list
        match = kitlib.CAPACITANCE_MATCH / index.picofarads
        others = {}
        for table in index.tables:
            power = table.timing_type == "internal_power"
            if (power and abs(table.offset) <= match) or (not power and table.is_capacitance):
                continue
            others.setdefault(round(table.offset, 5), []).append(table)
        listed = {}
        for entry in self.data.get("load_index", {}).get(corner_name, []):
            try:
                offset, count = float(entry["offset"]), int(entry["count"])
            except (KeyError, TypeError, ValueError):
                raise KitError(f"the kit data file's [load_index] entry {entry} for {corner_name} needs an offset "
                               "(pF) and a count") from None
            if not math.isfinite(offset) or count < 1:
                raise KitError(f"the kit data file's [load_index] entry {entry} for {corner_name} holds no finite "
                               "offset and positive count")
            listed[round(offset, 5)] = count
        for offset, tables in others.items():
            if listed.get(offset) != len(tables):
                # Add 0.0 to print a rounded -0.0 as 0.00000
                counted = "1 PAD table takes" if len(tables) == 1 else f"{len(tables)} PAD tables take"
                raise KitError(f"at {corner_name}, {counted} an offset of {offset + 0.0:.5f} pF, "
                               f"{_offset_reason(tables, index, match)}, and the kit data file does not list that "
                               "offset with that count", path, tables[0].line)
        missing = sorted(set(listed) - set(others))
        if missing:
            raise KitError(f"the kit data file lists PAD tables at offsets {missing} for {corner_name}, and the kit "
                           "library has none", path)
        return index

    def level(self, port):
        """Tie level (0 or 1) of a static port, from the kit data file."""
        entry = self.data["roles"].get(port, {})
        if entry.get("role") != "static" or entry.get("level") not in (0, 1):
            raise KitError(f"port {port} has no static tie level in the kit data file")
        return entry["level"]

    @property
    def hold(self):
        return float(self.data["hold"]["resistance"])


def _offset_reason(tables, index, match):
    """Why tables at one offset break the rule, which puts a timing table at the pin capacitance and an
    internal-power table at the external load alone."""
    if all(table.is_capacitance for table in tables):
        return "the pin capacitance, but an internal-power table belongs at the external load alone (offset 0)"
    if all(abs(table.offset) <= match for table in tables):
        return (f"the external load alone, but a timing table belongs at the pin capacitance "
                f"{index.capacitance:.5f} pF")
    return f"which is neither the pin capacitance {index.capacitance:.5f} pF nor zero"
