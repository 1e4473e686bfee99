import subprocess

from tcl_procs import run_loop

CIRCUIT = """* node file
v1 a 0 1
r1 a b 1k
r2 b 0 3k
.control
op
"""


def run_end(tmp_path, folder, name):
    folder.mkdir(parents=True, exist_ok=True)
    body = f"puts -nonewline [loop_run_end {{{folder / name}}} {{{folder / 'waves.txt'}}} v(b)]"
    return run_loop(tmp_path, folder, body)


def test_node_file_written_in_a_folder_with_capitals(tmp_path):
    folder = tmp_path / "Run" / "Corner_TT"
    done = run_end(tmp_path, folder, "held.ic")
    assert done.returncode == 0, done.stderr
    deck = folder / "deck.sp"
    deck.write_text(CIRCUIT + done.stdout)
    subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=60, cwd=tmp_path)
    lines = (folder / "held.ic").read_text().lower()
    assert ".ic v(b)" in lines and "0.75" in lines
    assert (folder / "waves.txt").exists()


def test_node_file_name_with_capitals_fails(tmp_path):
    done = run_end(tmp_path, tmp_path / "run", "Held.ic")
    assert done.returncode != 0 and "capitals" in done.stderr
