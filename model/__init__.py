"""Error and noise model of sigma-rail, with its parameters taken from block simulations."""

from model.extract import ExtractionError
from model.regulator import Parameters, Parts, Regulator
from model.spice import SimulationError

__all__ = ["ExtractionError", "Parameters", "Parts", "Regulator", "SimulationError"]
