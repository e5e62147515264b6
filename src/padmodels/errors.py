# Project errors


class PadModelsError(Exception):
    """Base of every error that the command reports without a traceback."""


class KitError(PadModelsError):
    """A kit, a pad or one of the kit's files can't be read."""

    def __init__(self, message, path=None, line=None):
        where = f"{path}:{line}: " if path and line else f"{path}: " if path else ""
        super().__init__(f"{where}{message}")
        self.path, self.line = path, line


class SimulationError(PadModelsError):
    """A deck or one of its points did not simulate under the project's rule."""


class UnbuiltArcError(PadModelsError):
    """A pad that needs an arc kind that the characteriser does not build yet."""
