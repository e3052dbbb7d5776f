"""Elbrix characteriser: NLDM Liberty and Verilog views from the extracted netlists, by ngspice.

The flow, one module a step:
    project   cells, corners and sets as the project's TOML files state them
    logic     Liberty functions: parsing, timing arcs and the side-input states that sensitise them
    grid      the (input slew x output load) index grid
    deck      ngspice decks: the static one (leakage, output levels, pin capacitance) and the arc sweeps
    ngspice   running one deck in its own folder and reading its result lines
    figures   raw measures to Liberty figures (delay, slew, energy, capacitance, leakage)
    worst     choosing the slowest side-input state of an arc
    runner    the jobs of a set and corner on a process pool, one JSON per cell and corner
    liberty   one Liberty per set and corner from those JSON files
    libreader reading a Liberty back (for the Verilog)
    verilog   behavioural Verilog with specify delays, from the Liberty
    errors    CharError: a figure that cannot be made stops the run (exit 1)

Command line: python -m elbrix.char {run,liberty,verilog} --set SET (see __main__).
"""

from .errors import CharError

__all__ = ["CharError"]
