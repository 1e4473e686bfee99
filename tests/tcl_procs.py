"""Tcl procedures of the benches, run from the tests."""

import subprocess
from pathlib import Path


def run_tcl(tmp_path, source, body):
    """Source a bench's Tcl file in a fresh tclsh, then run body; returns the finished process."""
    script = tmp_path / "case.tcl"
    script.write_text(f"source {{{source}}}\n{body}\n")
    return subprocess.run(["tclsh", str(script)], capture_output=True, text=True, timeout=60)


def run_loop(tmp_path, run_dir, body):
    """The loop bench's procedures with the shared ones, RUN_DIR as the run folder, then body."""
    benches = Path(__file__).parent.parent / "benches"
    return run_tcl(tmp_path, benches / "loop.tcl",
                   f"source {{{benches / 'common.tcl'}}}\nset run_dir {{{run_dir}}}\n{body}")
