# ------------------------------------------------------------------------------
# __init__.py   Isstune measurement, model and trim package
# ------------------------------------------------------------------------------

__all__ = ["blocks", "flowreport", "logicsim", "measure", "model", "netlist", "spice", "trim"]
