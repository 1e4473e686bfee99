"""Tcl procedures of the benches, run from the tests."""

import subprocess


def run_tcl(tmp_path, source, body):
    """Source a bench's Tcl file in a fresh tclsh, then run body; returns the finished process."""
    script = tmp_path / "case.tcl"
    script.write_text(f"source {{{source}}}\n{body}\n")
    return subprocess.run(["tclsh", str(script)], capture_output=True, text=True, timeout=60)
