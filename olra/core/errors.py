"""The one error class of OLRA: a step that cannot give a true number stops with it."""


class OlraError(RuntimeError):
    """A failed step. The message names what failed and where (cell, corner, point, file)."""
