import os
import re
import subprocess
from pathlib import Path

import pytest
import tcl_procs

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = ROOT / "benches" / "blocks.tcl"
DECK_FOLDER = ROOT / "benches" / "blocks"
COMMON = ROOT / "benches" / "common.tcl"
NODES = "nb pb ns x xm ng od tl sr pr nc nr xr".split()
HIGH_SIDE = {"pb", "xm", "pr"}

# The sign-off's start-up file, as its run folders hold it
SPICE_INIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

GLOBALS = """set header /kit/header.spice
set netlist /kit/cells.spice
set vdd 1.8
set temp 27
set v_mid 0.95
set band_max 7
set run_dir {run}
"""


def run_tcl(tmp_path, body):
    return tcl_procs.run_tcl(tmp_path, BLOCKS, GLOBALS.format(run=tmp_path) + body)


def start_point(offset):
    return {node: 0.1 + offset + 0.05 * index for index, node in enumerate(NODES)}


def tcl_dict(values):
    return "{" + " ".join(f"{key} {value:.6f}" for key, value in values.items()) + "}"


# Starts at 27 C and 125 C, so that no deck of the text checks needs ngspice
STARTS = f"""set bias_points [dict create 27 {tcl_dict(start_point(0.0))} 125 {tcl_dict(start_point(0.2))}]
set bias_supplies [dict create 27 1.7995 125 1.7993]
"""


# Deck texts

DECKS = {
    "ring": 'ring_deck "ring" [ring_schedule {0 1} {0.75 0.95} {200e-9 60e-9 100e-9 60e-9}] 1e-11 "" $run_dir/w.txt',
    "ring_other": 'ring_deck "ring" [ring_schedule {0} {0.75 0.95} {200e-9 60e-9 100e-9 60e-9}] 1e-11 125 $run_dir/w.txt',
    "regulator": "regulator_deck $point $run_dir/w.txt",
    "pump": 'pump_deck {1 16 31} {0.75 0.95 1.15} ""',
    "pump_other": "pump_deck {1 31} {0.75 1.15} 125",
    "filter": 'filter_deck $point "" 1e6 1e9',
    "filter_other": "filter_deck $point 125 1e6 1e9",
    "preset": 'preset_deck ""',
    "preset_other": "preset_deck 125",
    "latency": "latency_deck $run_dir/w.txt",
    "isf_capacitance": "isf_capacitance_deck 2 0.95",
    "isf": 'isf_deck "isf" 2 0.95 {2e-8 3e-8} 1e-15 4e-8 1e-11 $run_dir/w.txt',
    "pump_noise": "pump_noise_deck 16 $run_dir/w.txt",
    "resistor_noise": "resistor_noise_deck $run_dir/w.txt",
    "regulator_noise": "regulator_noise_deck $point $run_dir/w.txt",
    "ring_point": "ring_point_deck 2 0.95",
    "ring_noise": "ring_noise_deck 2 0.95 {0.6 0.6 0.6} $run_dir/w.txt",
    "bias_startup": 'bias_startup_deck ""',
    "bias_point": f'bias_point_deck 125 {tcl_dict(start_point(0.2))}',
}
# each deck procedure, by the name of the case above that covers it
COVERED = {"ring_deck", "regulator_deck", "pump_deck", "filter_deck", "preset_deck", "latency_deck",
           "isf_capacitance_deck", "isf_deck", "pump_noise_deck", "resistor_noise_deck",
           "regulator_noise_deck", "ring_point_deck", "ring_noise_deck", "bias_startup_deck",
           "bias_point_deck", "block_deck"}
ANALYSES = ("op", "tran", "ac", "dc", "noise")


@pytest.fixture(scope="module")
def decks(tmp_path_factory):
    """Top file and the whole text, with the decks and includes of the blocks folder written out."""
    tmp_path = tmp_path_factory.mktemp("decks")
    body = STARTS + "set point [dict create band 2 vctrl 0.95 vreg 1.148 load_a 3.8e-4 freq 7.5e8]\n"
    for name, command in DECKS.items():
        body += f'set top [{command}]\nputs "=== {name}"\nputs $top\nputs "=== {name} whole"\nputs [deck_text $top]\n'
    body += 'puts "=== procedures"\nputs [lsort [info procs *_deck]]\n'
    result = run_tcl(tmp_path, body)
    assert result.returncode == 0, result.stderr
    texts = {}
    for part in result.stdout.split("=== ")[1:]:
        name, _, text = part.partition("\n")
        texts[name] = text
    return texts


def control_blocks(text):
    blocks = re.findall(r"^\.control\n(.*?)^\.endc$", text, re.M | re.S)
    return [[line.strip() for line in block.splitlines() if line.strip() and not line.strip().startswith("*")]
            for block in blocks]


def deck_control(text):
    """The deck's own control block: the last one, after any settings of the top file."""
    blocks = control_blocks(text)
    assert blocks
    return blocks[-1]


def test_every_deck_procedure_is_checked(decks):
    assert set(decks["procedures"].split()) == COVERED


def test_every_deck_is_a_file_of_the_blocks_folder(decks):
    used = set()
    for name in DECKS:
        includes = re.findall(r"^\.include (\S+)$", decks[name], re.M)
        assert includes[:2] == ["/kit/header.spice", "/kit/cells.spice"], name
        assert len(includes) == 3 and Path(includes[2]).parent == DECK_FOLDER, name
        assert decks[name].splitlines()[0].startswith("* "), name
        assert decks[name].rstrip().endswith(".end"), name
        used.add(Path(includes[2]).name)
    assert used == {path.name for path in DECK_FOLDER.glob("*.sp")}


def test_deck_files_begin_with_a_title_comment_and_leave_the_end_to_the_top_file():
    for path in list(DECK_FOLDER.glob("*.sp")) + list(DECK_FOLDER.glob("*.inc")):
        lines = path.read_text().splitlines()
        assert lines[0].startswith("* "), path.name
        assert not any(line.strip().lower() == ".end" for line in lines), path.name


def test_every_control_block_runs_one_thread(decks):
    for path in DECK_FOLDER.glob("*.sp"):
        for block in control_blocks(path.read_text()):
            assert block[0] == "set num_threads=1", path.name
    for name in DECKS:
        *settings, own = control_blocks(decks[f"{name} whole"])
        assert own[0] == "set num_threads=1", name
        # the top file's block moves into the run folder and only sets variables
        for block in settings:
            assert re.fullmatch(r"cd /\S+", block[0]), (name, block[0])
            for line in block[1:]:
                assert re.fullmatch(r"set \w+ = \S.*", line), (name, line)


def test_every_parameter_and_setting_of_a_deck_is_given(decks):
    for name in DECKS:
        whole = decks[f"{name} whole"]
        given = set(re.findall(r"^\.param (\w+)=", decks[name], re.M))
        netlist = "\n".join(line for line in whole.split(".control")[0].splitlines() if not line.startswith("*"))
        for expression in re.findall(r"\{([^}]*)\}", netlist):
            for word in re.findall(r"[A-Za-z_]\w*", expression):
                assert word in given | {"floor"}, (name, word)
        settings = set(re.findall(r"^set (\w+) = ", decks[name], re.M))
        own = deck_control(whole)
        loops = {line.split()[1] for line in own if line.startswith("foreach ")}
        for line in own:
            for word in re.findall(r"\$(\w+)", line):
                assert word in settings | loops, (name, word)
        for word in settings:
            assert any(f"${word}" in line for line in own), (name, word)


def test_every_pfd_of_a_deck_starts_reset(decks):
    # a PFD left to the operating point can start with UP and DN both high
    for name in DECKS:
        whole = decks[f"{name} whole"]
        for instance in re.findall(r"^(x\w+) (?:\S+ ){6}pfd$", whole, re.M):
            for node in ("upb", "dnb"):
                assert re.search(rf"^\.ic .*v\({instance}\.{node}\)=", whole, re.M), (name, instance, node)


def test_every_deck_with_the_bias_starts_it_and_prints_its_point(decks):
    with_bias = [name for name in DECKS if re.search(r"^xbias ", decks[f"{name} whole"], re.M)]
    assert set(DECKS) - set(with_bias) == {"resistor_noise"}
    for name in with_bias:
        text = decks[name]
        whole = decks[f"{name} whole"]
        # the supply's source is the top file's literal and the first element
        assert re.search(r"^vsupply supply 0 1\.8$", text, re.M), name
        assert [line for line in whole.splitlines() if line[:1].isalpha()][0] == "vsupply supply 0 1.8", name
        if name == "bias_startup":
            continue
        temp = 125 if re.search(r"^\.temp 125$", text, re.M) else 27
        nodeset = re.findall(r"^\.nodeset (.*)$", whole, re.M)
        assert len(nodeset) == 1 and re.search(r"^\.nodeset ", text, re.M), name
        values = dict(re.findall(r"v\(xbias\.(\w+)\)=(\S+)", nodeset[0]))
        assert set(values) == set(NODES), name
        for node, value in start_point(0.2 if temp == 125 else 0.0).items():
            assert float(values[node]) == pytest.approx(value, abs=1e-6), (name, node)
        if name == "bias_point":
            continue
        own = deck_control(whole)
        analyses = [line for line in own if line.split()[0] in ANALYSES]
        assert analyses[0] == "op", name
        first = own.index("op")
        assert own[first + 1:first + 5] == [f"foreach node {' '.join(NODES)}", "let bias = v(xbias.$node)",
                                            'echo "bias_$node = $&bias"', "end"], name
        assert own[first + 5] == 'echo "bias_vdd = $&v(vdd)"', name
        for save in re.findall(r"^\.save (.*(?:\n\+.*)*)$", whole, re.M):
            assert {f"v(xbias.{node})" for node in NODES} | {"v(vdd)"} <= set(save.replace("\n+", " ").split()), name


def test_the_driver_and_the_decks_name_the_same_bias_nodes(tmp_path):
    result = run_tcl(tmp_path, "puts $bias_nodes")
    assert result.stdout.split() == NODES
    for path in DECK_FOLDER.glob("*.sp"):
        for line in re.findall(r"^\s*foreach node (.*)$", path.read_text(), re.M):
            assert line.split() == NODES, path.name


def test_bias_startup_leaves_power_down_with_uic(decks):
    text = decks["bias_startup whole"]
    assert ".nodeset" not in text
    assert re.search(r"^vpd pd_source 0 pwl\(0 \{vdd\} 100n \{vdd\} 101n 0\)$", text, re.M)
    assert re.search(r"^tran .* uic$", text, re.M)
    own = deck_control(text)
    assert f"foreach node {' '.join(NODES)}" in own
    assert 'echo "$node = $&last"' in own


def settings(text):
    found = {}
    for name, value in re.findall(r"^set (\w+) = (.*)$", text, re.M):
        words = value.strip("( )").split()
        # quoted, so that ngspice keeps the text and not a number of six digits
        assert all(word.startswith('"') and word.endswith('"') for word in words), (name, value)
        found[name] = [word.strip('"') for word in words]
    return found


def test_ring_schedule_reaches_the_deck_with_every_digit(decks):
    found = settings(decks["ring"])
    assert found["waves"] == ["w.txt"] and found["tmax"] == ["1e-11"] and found["tstop"] == ["4.2e-7"]
    # band 0 up the window from the start, then band 1 down it, each point after a ramp of 1 ns
    assert found["ctrl_wave"][:8] == ["0", "0.75", "2e-7", "0.75", "2.0099999999999999e-7", "0.95", "2.6e-7", "0.95"]
    assert found["b0_wave"][8:10] == ["2.61e-7", "1.8"]
    assert found["en_wave"] == ["0", "0", "2n", "0", "2.05n", "1.8"]


def test_pump_codes_and_levels_reach_the_deck(decks):
    found = settings(decks["pump"])
    assert found["codes"] == ["1", "16", "31"]
    assert (found["vout_from"], found["vout_to"], found["vout_step"]) == (["0.75"], ["1.15"], ["0.19999999999999996"])


def test_kicks_reach_the_deck_with_every_digit(decks):
    kicks = settings(decks["isf"])["kick_wave"]
    assert kicks[:6] == ["0", "0", "1.999e-08", "0", "2e-08", "0.0001"]
    assert len(kicks) == 2 + 6 * 2


def test_quoted_settings_reach_ngspice_with_every_digit(tmp_path):
    # a wave set through a list setting and alter equals the same wave in the netlist
    wave = "0 0.75 2.0099999999999999e-7 0.85 3.8100000000000004e-7 1.15 1.6599999999999998e-6 0.95"
    result = run_tcl(tmp_path, f"puts [list_setting {{{wave}}}]")
    assert result.returncode == 0, result.stderr
    deck = tmp_path / "settings.sp"
    deck.write_text(f"""* settings
vnetlist a 0 pwl({wave})
ra a 0 1k
valter b 0 pwl(0 0)
rb b 0 1k
.control
set wave = {result.stdout.strip()}
alter @valter[pwl] = [ $wave ]
op
set numdgt=17
print @vnetlist[pwl] > {tmp_path / 'netlist.txt'}
print @valter[pwl] > {tmp_path / 'alter.txt'}
.endc
.end
""")
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    values = [re.findall(r"\S+e[-+]\d+", (tmp_path / name).read_text()) for name in ("netlist.txt", "alter.txt")]
    assert len(values[0]) == 8 and values[0] == values[1]


# Bias check

BIAS_DECK = "* deck\nxbias vdd 0 pd ib_cp ib_ldo ib_pre ib_ls bias\n.nodeset v(xbias.nb)=0.1\n"


def check_bias(tmp_path, figures, text=BIAS_DECK):
    body = STARTS + f"check_bias deck {{{text}}} [dict create {' '.join(f'{k} {v:.7f}' for k, v in figures.items())}]\n"
    return run_tcl(tmp_path, body)


def settled(offset=0.0, supply=1.7995, **moves):
    figures = {f"bias_{node}": value for node, value in start_point(offset).items()}
    figures["bias_vdd"] = supply
    for node, move in moves.items():
        figures[f"bias_{node}"] += move
    return figures


def test_check_bias_takes_a_point_within_a_millivolt(tmp_path):
    assert check_bias(tmp_path, settled(nb=0.9e-3, tl=-0.9e-3)).returncode == 0
    # the nodes from VDD follow VDD
    assert check_bias(tmp_path, settled(supply=1.7975, pb=-2e-3, xm=-2e-3, pr=-2e-3)).returncode == 0
    assert check_bias(tmp_path, settled(0.2, 1.7993), BIAS_DECK + ".temp 125\n").returncode == 0


@pytest.mark.parametrize("node,move", [("nb", 2e-3), ("nb", -2e-3), ("x", 8e-3), ("ng", -1.5e-3), ("pb", 2e-3)])
def test_check_bias_refuses_another_point(tmp_path, node, move):
    result = check_bias(tmp_path, settled(**{node: move}))
    assert result.returncode != 0
    assert f"bias node {node} " in result.stderr


def test_check_bias_refuses_a_vdd_drop_on_a_ground_node_and_the_other_temperature(tmp_path):
    result = check_bias(tmp_path, settled(supply=1.7975))
    assert result.returncode != 0 and "bias node pb" in result.stderr
    result = check_bias(tmp_path, settled(), BIAS_DECK + ".temp 125\n")
    assert result.returncode != 0 and "bias node nb" in result.stderr


def test_check_bias_refuses_a_missing_start_or_point(tmp_path):
    figures = settled()
    del figures["bias_ng"]
    result = check_bias(tmp_path, figures)
    assert result.returncode != 0 and "no bias point for node ng" in result.stderr
    result = check_bias(tmp_path, settled(), BIAS_DECK.replace(".nodeset", "* nodeset"))
    assert result.returncode != 0 and "no start" in result.stderr
    result = check_bias(tmp_path, settled(), BIAS_DECK + ".temp 85\n")
    assert result.returncode != 0 and "no bias start at 85 C" in result.stderr


# Compatibility mode

def run_with_log(tmp_path, log):
    body = f"""proc run_deck {{name text required}} {{
    global run_dir
    set handle [open [file join $run_dir $name.log] w]
    puts $handle {{{log}}}
    close $handle
    return [dict create wall_s 0.1]
}}
proc note {{message}} {{}}
run_plain deck "* deck" {{}}
"""
    return run_tcl(tmp_path, body)


def test_run_needs_the_sign_off_compatibility_mode(tmp_path):
    analysis = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"
    assert run_with_log(tmp_path, f"Note: Compatibility modes selected: hs a\n{analysis}").returncode == 0
    for log in (f"Note: No compatibility mode selected!\n{analysis}", analysis,
                f"Note: Compatibility modes selected: ps\n{analysis}"):
        result = run_with_log(tmp_path, log)
        assert result.returncode != 0
        assert "ngbehavior=hsa" in result.stderr


# Ring runs compared

def ring_results(frequencies):
    return "[list " + " ".join(f"[dict create band {band} vctrl {level} freq {freq}]"
                                for band, level, freq in frequencies) + "]"


def ring_difference(tmp_path, first, second):
    return run_tcl(tmp_path, f"puts [ring_difference {ring_results(first)} {ring_results(second)}]")


def test_ring_difference_reports_the_largest_point_in_either_order(tmp_path):
    first = [(0, 0.75, 721.7e6), (0, 0.95, 1122.0e6)]
    second = [(0, 0.95, 1122.0e6 * 1.002), (0, 0.75, 721.7e6 * 0.9995)]
    for one, other in ((first, second), (second, first)):
        result = ring_difference(tmp_path, one, other)
        assert result.returncode == 0, result.stderr
        assert float(result.stdout) == pytest.approx(0.002, rel=5e-3)
    result = ring_difference(tmp_path, first, first)
    assert float(result.stdout) == 0


def test_ring_difference_refuses_a_missing_table_or_point(tmp_path):
    first = [(0, 0.75, 721.7e6), (0, 0.95, 1122.0e6)]
    result = run_tcl(tmp_path, f"puts [ring_difference {ring_results(first)} {{}}]")
    assert result.returncode != 0 and "no table" in result.stderr
    result = ring_difference(tmp_path, first, [(0, 0.75, 721.7e6), (1, 0.95, 1122.0e6)])
    assert result.returncode != 0 and "no point for band 0 at 0.95 V" in result.stderr
    result = ring_difference(tmp_path, first, first[:1])
    assert result.returncode != 0 and "2 and 1 points" in result.stderr
    result = ring_difference(tmp_path, first, [(0, 0.75, "nan"), (0, 0.95, 1122.0e6)])
    assert result.returncode != 0 and "not a positive number" in result.stderr


# Runs in ngspice with the kit's models at tt and the cells from build/xschem. The ring group
# holds no drawn cell, so no extracted netlist is needed.

@pytest.fixture(scope="module")
def kit(tmp_path_factory):
    pdk = os.environ.get("PDK_ROOT", "")
    library = Path(pdk) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not pdk or not library.is_file():
        pytest.fail(f"no kit library at {library} (PDK_ROOT is '{pdk}')")
    cells = sorted((ROOT / "build" / "xschem").glob("*.spice"))
    names = {path.stem for path in cells}
    for needed in ("bias", "ldo", "ring", "lvshift", "div2"):
        if needed not in names:
            pytest.fail(f"no build/xschem/{needed}.spice: run make netlist")
    # the tt section with its paths made whole, as the sign-off writes its header; a .lib call
    # of the same section takes 6 s more a run
    section = re.search(r"^\.lib tt\n(.*?)^\.endl tt", library.read_text(), re.M | re.S)
    if not section:
        pytest.fail(f"{library} has no section tt")
    header = re.sub(r"^\.include (\S+)", lambda match: f".include {library.parent / match[1]}", section[1],
                    flags=re.M)
    directory = tmp_path_factory.mktemp("kit")
    (directory / "header.spice").write_text(f"* tt\n{header}.temp 27\n")
    (directory / "cells.spice").write_text("".join(path.read_text() + "\n" for path in cells))
    (directory / ".spiceinit").write_text(SPICE_INIT)
    return directory


def run_kit(kit, tmp_path, body, timeout, folder=None):
    folder = folder or tmp_path
    folder.mkdir(parents=True, exist_ok=True)
    script = tmp_path / "case.tcl"
    script.write_text(f"""source {{{COMMON}}}
source {{{BLOCKS}}}
set header {{{kit / 'header.spice'}}}
set netlist {{{kit / 'cells.spice'}}}
set vdd 1.8
set temp 27
set v_mid 0.95
set band_max 7
set run_dir {{{folder}}}
{body}
""")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(kit))
    return subprocess.run(["tclsh", str(script)], cwd=tmp_path, env=environment, capture_output=True,
                          text=True, timeout=timeout)


def test_bias_point_does_not_depend_on_the_search(kit, tmp_path):
    # the same deck as generated, with source stepping in place of gmin stepping, and both
    # without the bias start
    body = """set text [ring_point_deck 0 0.75]
set plain [regsub -line {^\\.nodeset .*$} $text "* no start"]
set runs [dict create start $text start_source [regsub -line {^\\.end$} $text ".options gminsteps=0\\n.end"] \\
    plain $plain plain_source [regsub -line {^\\.end$} $plain ".options gminsteps=0\\n.end"]]
run_block checked $text {n1 n2 out}
dict for {name deck} $runs {
    set figures [run_plain $name $deck {n1 n2 out}]
    puts "$name [lmap node [concat $bias_nodes vdd] {dict get $figures bias_$node}]"
}
"""
    result = run_kit(kit, tmp_path, body, 300)
    assert result.returncode == 0, result.stderr
    points = {}
    for line in result.stdout.splitlines():
        name, *values = line.split()
        points[name] = [float(value) for value in values]
    assert set(points) == {"start", "start_source", "plain", "plain_source"}
    logs = {name: (tmp_path / f"{name}.log").read_text() + (tmp_path / f"{name}.err").read_text()
            for name in points}
    assert "Source stepping completed" in logs["plain_source"]
    for name, values in points.items():
        assert len(values) == len(NODES) + 1
        for node, value, reference in zip(NODES, values, points["start"]):
            assert value == pytest.approx(reference, abs=1e-3), (name, node)
    assert points["start"][NODES.index("x")] < 0.1


def test_ring_table_reproduces_in_two_runs(kit, tmp_path):
    # band 0 with the bench's own step, at the bottom and the middle of the window, in a run
    # folder with capitals, whose name ngspice must not lose
    body = """set group {{{0} 2.7e9}}
set holds {200e-9 60e-9 100e-9 60e-9}
set first [measure_ring first $group {0.75 0.95} $holds 15e-9 25 ""]
set second [measure_ring second $group {0.75 0.95} $holds 15e-9 25 ""]
foreach one $first other $second {
    puts "point [dict get $one band] [dict get $one vctrl] [dict get $one freq] [dict get $other freq]"
}
puts "difference [ring_difference $first $second]"
"""
    folder = tmp_path / "Ring_Run"
    result = run_kit(kit, tmp_path, body, 600, folder)
    assert result.returncode == 0, result.stderr
    points = [line.split()[1:] for line in result.stdout.splitlines() if line.startswith("point ")]
    assert [(band, float(level)) for band, level, *_ in points] == [("0", 0.75), ("0", 0.95)]
    for _, _, first, second in points:
        assert float(second) == pytest.approx(float(first), rel=1e-3)
    difference = [float(line.split()[1]) for line in result.stdout.splitlines() if line.startswith("difference ")]
    print(result.stdout)
    assert difference and difference[0] <= 1e-3
    log = (folder / "bench.log").read_text()
    assert "first_0:" in log and "second_0:" in log
