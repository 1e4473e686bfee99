
from tcl_procs import run_loop

DECK = """* background run
v1 a 0 1
r1 a b 1k
r2 b 0 3k
.control
op
let vb = v(b)
echo "vb = $&vb"
.endc
.end
"""


def run(tmp_path, deck):
    body = (f"set started [loop_start quick {{{deck}}}]\n"
            "set figures [loop_wait $started]\n"
            "puts \"vb=[dict get $figures vb]\"")
    return run_loop(tmp_path, tmp_path, body)


def test_background_run_gives_its_figures(tmp_path):
    done = run(tmp_path, DECK)
    assert done.returncode == 0, done.stderr
    assert abs(float(done.stdout.strip().split("=")[1]) - 0.75) < 1e-9
    assert "quick started" in (tmp_path / "bench.log").read_text()


def test_background_run_that_fails_fails_the_bench(tmp_path):
    done = run(tmp_path, DECK.replace("r2 b 0 3k", "r2 b 0 3k\nx9 b 0 nosuchcell"))
    assert done.returncode != 0 and "bench failed" in done.stderr
