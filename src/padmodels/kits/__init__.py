# Kit registry

import os
import tomllib
from dataclasses import dataclass, field
from importlib import resources
from pathlib import Path

from .. import kitlib, netlist, refine
from ..errors import KitError

KITS = ("sg13g2", "sky130")


@dataclass
class Corner:
    name: str
    process: str
    liberty: Path
    sections: dict
    header: kitlib.Header

    @property
    def temperature(self):
        return self.header.operating_conditions[1]["temperature"]

    def supply(self, voltage_name):
        if voltage_name not in self.header.voltage_map:
            raise KitError(f"voltage_map has no {voltage_name}", self.liberty)
        return self.header.voltage_map[voltage_name]


@dataclass
class Pad:
    kit: "Kit"
    name: str
    ports: list
    roles: dict
    supplies: dict
    directions: dict
    grids: dict
    area: float
    levels: dict = field(default_factory=dict)
    voltages: dict = field(default_factory=dict)

    def port(self, role):
        found = [port for port in self.ports if self.roles.get(port) == role]
        return found[0] if found else None

    def swing(self, port, corner):
        """(low, high) volts of a signal port at a corner, from its related supplies."""
        power, ground = self.levels[port]
        return corner.supply(self.supplies[ground]["voltage_name"]), corner.supply(self.supplies[power]["voltage_name"])


def root():
    value = os.environ.get("PDK_ROOT")
    if not value:
        raise KitError("PDK_ROOT is not set")
    return Path(value)


class Kit:
    def __init__(self, name):
        data = resources.files("padmodels.kits").joinpath(f"{name}.toml")
        if name not in KITS or not data.is_file():
            raise KitError(f"kit {name!r} is not on this machine; the kits are {', '.join(KITS)}", data)
        try:
            self.data = tomllib.loads(data.read_text())
        except tomllib.TOMLDecodeError as error:
            raise KitError(f"kit data file is garbled: {error}", data) from None
        self.name = name
        self.folder = root() / self.data["kit"]["root"]
        if not self.folder.is_dir():
            raise KitError(f"kit {name} is not installed", self.folder)
        self._libraries = {}

    def path(self, key):
        path = self.folder / self.data["kit"][key]
        if not path.exists():
            raise KitError(f"kit file for {key} not found", path)
        return path

    def path_of(self, section, key, corner=None):
        """A kit file named by a table of the kit data file, by corner where the entry is a table of corners."""
        entry = self.data.get(section, {}).get(key)
        if isinstance(entry, dict):
            entry = entry.get(corner)
        if not isinstance(entry, str):
            raise KitError(f"the kit data file gives no [{section}] {key}" + (f" for corner {corner}" if corner else ""))
        path = self.folder / entry
        if not path.exists():
            raise KitError(f"kit file for [{section}] {key} not found", path)
        return path

    @property
    def corners(self):
        return list(self.data["corner"])

    def library(self, corner_name):
        if corner_name not in self.data["corner"]:
            raise KitError(f"kit {self.name} has no corner {corner_name!r}; it has {', '.join(self.corners)}")
        if corner_name not in self._libraries:
            path = self.folder / self.data["corner"][corner_name]["liberty"]
            self._libraries[corner_name] = (path, kitlib.parse(path))
        return self._libraries[corner_name]

    def corner(self, name):
        path, library = self.library(name)
        entry = self.data["corner"][name]
        return Corner(name, entry["process"], path, entry.get("sections", {}), kitlib.header(library, path))

    def refined_index(self, path=None):
        """The refined index that padmodels refine wrote, or an empty one for a kit that names none."""
        name = self.data["kit"].get("index")
        if path is None and name is None:
            return refine.Index(run="", path=None)
        path = Path(path) if path else refine.data_path(name)
        return refine.Index.read(path)

    def grids(self, pad_name, corner_name):
        """{(related pin, pin, timing type): (index_1, index_2)} of a pad in the corner's own kit library."""
        path, library = self.library(corner_name)
        return kitlib.cell_facts(library, pad_name, path).grids

    def pad(self, name):
        ports = netlist.subcircuit_ports(self.path("netlist"))
        if name not in ports or name not in self.data["pads"]["signal"]:
            raise KitError(f"kit {self.name} has no signal pad {name!r}", self.path("netlist"))
        path, library = self.library(self.corners[0])
        facts = kitlib.cell_facts(library, name, path)
        roles = {}
        for port in ports[name]:
            if port in facts.pg_pins:
                roles[port] = "supply"
            elif port in self.data["roles"]:
                roles[port] = self.data["roles"][port]["role"]
            else:
                raise KitError(f"port {port} of {name} has no role in the kit data file")
        cell = library.first("cell", name)
        levels, voltages = {}, {}
        for pin in cell.all("pin"):
            power, ground = pin.attributes.get("related_power_pin"), pin.attributes.get("related_ground_pin")
            if power not in facts.pg_pins or ground not in facts.pg_pins:
                raise KitError(f"pin {pin.name} of {name} has no related power and ground pg_pin", path, pin.line)
            levels[pin.name] = (power, ground)
            voltages[pin.name] = {kind: pin.attributes[kind] for kind in ("input_voltage", "output_voltage")
                                  if kind in pin.attributes}
        return Pad(self, name, ports[name], roles, facts.pg_pins, facts.directions, facts.grids,
                   kitlib.lef_area(self.path("lef"), name), levels, voltages)


def load(name):
    if name == "sg13g2":
        from .sg13g2 import Sg13g2
        return Sg13g2()
    if name == "sky130":
        from .sky130 import Sky130
        return Sky130()
    return Kit(name)
