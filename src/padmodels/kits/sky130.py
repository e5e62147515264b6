# sky130_fd_io kit

from importlib import resources
from string import Template

from .. import netlist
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

    def level(self, port):
        """Tie level (0 or 1) of a static port, from the kit data file."""
        entry = self.data["roles"].get(port, {})
        if entry.get("role") != "static" or entry.get("level") not in (0, 1):
            raise KitError(f"port {port} has no static tie level in the kit data file")
        return entry["level"]

    @property
    def hold(self):
        return float(self.data["hold"]["resistance"])
