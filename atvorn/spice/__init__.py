# ----------------------------------------------------------------------------
# __init__.py : ngspice runs shared by every bench
# ----------------------------------------------------------------------------


class SimulationError(RuntimeError):
    pass
