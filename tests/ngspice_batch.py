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
