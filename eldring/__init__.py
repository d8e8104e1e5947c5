"""eldring measurement, simulation and model code."""
