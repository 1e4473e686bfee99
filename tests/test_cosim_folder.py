import os
import subprocess

from tcl_procs import run_loop

INVERTER = """`timescale 1ps / 1ps
module flip (input logic a, output logic y);
  assign y = ~a;
endmodule
"""
DECK = """* d_cosim image named from the run folder
vin in 0 pulse(0 1.8 1n 100p 100p 4.9n 10n)
abridge_in [in] [din] adc
.model adc adc_bridge in_low=0.9 in_high=0.9
aflip [din] [dout] rtl
.model rtl d_cosim simulation="ivlng" sim_args=["@IMAGE@"]
abridge_out [dout] [out] dac
.model dac dac_bridge out_low=0 out_high=1.8 t_rise=100p t_fall=100p
rout out 0 1meg
.control
set num_threads=1
tran 10p 20n
let late = v(out)[length(time)-1]
echo "out_end = $&late"
.endc
.end
"""


def run(tmp_path, folder, image_name):
    folder.mkdir(parents=True)
    source = tmp_path / "flip.sv"
    source.write_text(INVERTER)
    subprocess.run(["iverilog", "-g2012", "-s", "flip", "-o", str(folder / image_name), str(source)],
                   check=True, capture_output=True, timeout=60)
    body = (f"set deck [string map [list @IMAGE@ [local_file_name {{{folder / image_name}}}]] {{{DECK}}}]\n"
            "set figures [loop_simulate_here flip $deck {out_end}]\n"
            "puts \"out_end=[dict get $figures out_end] pwd=[pwd]\"")
    return run_loop(tmp_path, folder, body)


def test_image_found_in_a_folder_with_capitals(tmp_path):
    done = run(tmp_path, tmp_path / "Run" / "Corner_FF", "flip.vvp")
    assert done.returncode == 0, done.stderr
    figures = dict(item.split("=", 1) for item in done.stdout.split())
    # the input ends low, so the inverted output ends high; an image that did not load gives 0
    assert float(figures["out_end"]) > 1.7
    # the bench is back in the folder it started in
    assert figures["pwd"] == os.getcwd()


def test_image_name_with_capitals_fails(tmp_path):
    done = run(tmp_path, tmp_path / "run", "Flip.vvp")
    assert done.returncode != 0 and "capitals" in done.stderr
