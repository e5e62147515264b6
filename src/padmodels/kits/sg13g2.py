# sg13g2_io kit

from importlib import resources
from string import Template

from .. import netlist
from . import Kit, root


class Sg13g2(Kit):
    def __init__(self):
        super().__init__("sg13g2")

    def environment(self):
        return {"PDK": "ihp-sg13g2", "PDK_ROOT": str(root())}

    def spiceinit(self):
        return self.path("spiceinit").read_text()

    def header(self, corner, options=""):
        text = resources.files("padmodels.decks").joinpath(self.data["kit"]["header"]).read_text()
        return Template(text).substitute(models=self.path("models"), temperature=corner.temperature,
                                         options=options or "", **corner.sections)

    def prepare(self, out, patch=None):
        return netlist.prepare_sg13g2(self.path("netlist"), self.path("models") / "diodes.lib", out, patch)
