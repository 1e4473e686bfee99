from pathlib import Path

from tcl_procs import run_tcl

COMMON = Path(__file__).parent.parent / "benches" / "common.tcl"
DECK = """* run_deck
v1 a 0 1
r1 a b 1k
r2 b 0 3k
@EXTRA@
.control
op
let vb = v(b)
echo "vb = $&vb"
.endc
.end
"""


def run(tmp_path, extra=""):
    deck = DECK.replace("@EXTRA@", extra)
    body = (f"set run_dir {{{tmp_path}}}\n"
            f"set figures [run_deck quick {{{deck}}} {{vb}}]\n"
            "puts \"vb=[dict get $figures vb]\"")
    return run_tcl(tmp_path, COMMON, body)


def test_figures_come_from_stdout_and_stderr_has_its_own_file(tmp_path):
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert abs(float(done.stdout.strip().split("=")[1]) - 0.75) < 1e-9
    assert (tmp_path / "quick.log").exists() and (tmp_path / "quick.err").exists()


def test_an_error_on_stderr_fails_the_bench(tmp_path):
    done = run(tmp_path, "x9 b 0 nosuchcell")
    assert done.returncode != 0 and "bench failed" in done.stderr
    assert "nosuchcell" in (tmp_path / "quick.err").read_text().lower() + (tmp_path / "quick.log").read_text().lower()
