"""Sizing study of the pump core: batch ngspice runs driven by Optuna."""
