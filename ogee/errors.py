"""Errors that the ogee command reports as one line and a non-zero exit."""


class OgeeError(RuntimeError):
    pass
