"""Batch ngspice runs of the measurement test decks."""

import re
import subprocess


def run_batch(directory, name, deck, timeout=120):
    """Write the deck, run ngspice on it, and return its "name = number" lines and its output."""
    path = directory / name
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=directory, capture_output=True, text=True,
                            timeout=timeout)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(\w+)\s+=\s+(\S+)$", line.strip())
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                pass
    return figures, result.stdout + result.stderr


def behavioural_ring(frequency, edges=True):
    """Deck lines of a ring whose output clk runs at the frequency expression (in hertz): a phase
    integrator of one volt a cycle and a sine of full swing on it, or a flat 0.2 V without edges."""
    clock = "0.9 + 0.9 * sin(2 * pi * v(phase))" if edges else "0.2"
    return f"""* ring as a phase integrator, one volt a cycle
bphase_behavioural 0 phase I = 1e-9 * ({frequency})
cphase phase 0 1n
rphase phase 0 1e15
.ic v(phase)=0
bclk_behavioural clk 0 V = {clock}
.option method=trap reltol=1e-6
"""
