import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "benches" / "shared_blocks.tcl"

# A bench stand-in: counts its measurements in a file and returns a small block record
HEADER = f"""source {{{LIBRARY}}}
set blocks_poll_ms 50
set blocks_polls 200
proc note {{message}} {{ puts "note: $message" }}
proc measure {{count_file pause value}} {{
    set handle [open $count_file a]
    puts $handle [pid]
    close $handle
    after $pause
    return [dict create ring [list [dict create band 0 freq $value]] latency 1e-9]
}}
proc failing {{}} {{ error "ring run stopped" }}
"""


def script(tmp_path, name, body):
    path = tmp_path / f"{name}.tcl"
    path.write_text(HEADER + body + "\n")
    return ["tclsh", str(path)]


def call(folder, key, measure):
    return f"puts [shared_blocks {{{folder}}} {key} [list {measure}]]"


def test_second_bench_reads_the_first_measurement(tmp_path):
    folder = tmp_path / "blocks"
    count = tmp_path / "count"
    first = subprocess.Popen(script(tmp_path, "first", call(folder, "k1", f"measure {{{count}}} 1500 7e8")),
                             stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    # the second starts while the first holds the lock
    subprocess.run(["sleep", "0.5"], check=True)
    second = subprocess.run(script(tmp_path, "second", call(folder, "k1", f"measure {{{count}}} 0 9e8")),
                            capture_output=True, text=True, timeout=60)
    out_first, err_first = first.communicate(timeout=60)
    assert first.returncode == 0, err_first
    assert second.returncode == 0, second.stderr
    assert len(count.read_text().split()) == 1
    assert "freq 7e8" in out_first and "freq 7e8" in second.stdout
    assert "measured by another bench" in second.stdout
    assert not (folder / "k1.lock").exists()


def test_other_inputs_measure_again(tmp_path):
    folder = tmp_path / "blocks"
    count = tmp_path / "count"
    for key, value in (("k1", "7e8"), ("k2", "9e8")):
        result = subprocess.run(script(tmp_path, key, call(folder, key, f"measure {{{count}}} 0 {value}")),
                                capture_output=True, text=True, timeout=60)
        assert result.returncode == 0, result.stderr
        assert f"freq {value}" in result.stdout
    assert len(count.read_text().split()) == 2


def test_lock_of_a_stopped_bench_is_taken_over(tmp_path):
    folder = tmp_path / "blocks"
    folder.mkdir()
    gone = subprocess.run(["sh", "-c", "echo $$"], capture_output=True, text=True).stdout.strip()
    (folder / "k1.lock").write_text(gone + "\n")
    count = tmp_path / "count"
    result = subprocess.run(script(tmp_path, "late", call(folder, "k1", f"measure {{{count}}} 0 7e8")),
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert "freq 7e8" in result.stdout
    assert len(count.read_text().split()) == 1


def test_failed_measurement_gives_the_lock_back(tmp_path):
    folder = tmp_path / "blocks"
    result = subprocess.run(script(tmp_path, "fails", call(folder, "k1", "failing")),
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "ring run stopped" in result.stderr
    assert not (folder / "k1.lock").exists()
    assert not (folder / "k1.tcl").exists()
    count = tmp_path / "count"
    again = subprocess.run(script(tmp_path, "again", call(folder, "k1", f"measure {{{count}}} 0 7e8")),
                           capture_output=True, text=True, timeout=60)
    assert again.returncode == 0, again.stderr
    assert len(count.read_text().split()) == 1


def test_garbled_or_empty_record_fails(tmp_path):
    folder = tmp_path / "blocks"
    folder.mkdir()
    count = tmp_path / "count"
    for text in ("ring {unclosed\n", "\n"):
        (folder / "k1.tcl").write_text(text)
        result = subprocess.run(script(tmp_path, "garbled", call(folder, "k1", f"measure {{{count}}} 0 7e8")),
                                capture_output=True, text=True, timeout=60)
        assert result.returncode != 0
        assert "not a block record" in result.stderr
    assert not count.exists()


def test_key_follows_the_inputs_but_not_the_title(tmp_path):
    first = tmp_path / "a.spice"
    second = tmp_path / "b.spice"
    first.write_text("* The cells of bench loop\nx1 a b ring\n")
    second.write_text("* The cells of bench model\nx1 a b ring\n")
    header = tmp_path / "header.spice"
    header.write_text(".lib tt\n")
    keys = []
    for values, titled in ((["tt"], first), (["tt"], second), (["ss"], first)):
        body = f"puts [inputs_key {{{' '.join(values)}}} [list {{{header}}}] [list {{{titled}}}]]"
        result = subprocess.run(script(tmp_path, "key", body), capture_output=True, text=True, timeout=60)
        assert result.returncode == 0, result.stderr
        keys.append(result.stdout.strip())
    assert keys[0] == keys[1]
    assert keys[0] != keys[2]
    second.write_text("* The cells of bench model\nx1 a c ring\n")
    body = f"puts [inputs_key {{tt}} [list {{{header}}}] [list {{{second}}}]]"
    changed = subprocess.run(script(tmp_path, "key", body), capture_output=True, text=True, timeout=60)
    assert changed.stdout.strip() != keys[0]
