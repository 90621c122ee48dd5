class InputError(Exception):
    """Bad or missing input: unknown cell, missing kit file, garbled `when`, bad corner name."""


class RunFailure(Exception):
    """A simulation that ran and failed a check (not reached, not settled, KCL, gmin bound)."""


class CouldNotRun(Exception):
    """A simulation that could not run to its end: an ngspice session that died past its
    restarts. Exit status 2, like bad input: nothing is judged and nothing written."""
