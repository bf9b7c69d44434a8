"""Characterisation: extracted netlists through one ngspice session per corner into Liberty and Verilog."""
