"""rumtrimref measurement, simulation and error-model code."""
