"""Decks run from a checkout whose path holds capitals."""

import os
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

TABLE_DECK = """table from a capitalized checkout
V1 a 0 dc 0
R1 a 0 1k
.control
{assign} project = "{project}"
source $project/benches/lib/load_table.ngs
echo "table loaded from $project, tx_max_state $&tx_max_state"
op
.endc
.end
"""

# TX state 0 sets tx and code_i to 1111 and code_q to 0000 on the first strobe after reset
COSIM_DECK = """phase_ctrl from a capitalized checkout
Vclock clock 0 pulse(0 1.2 5n 0.1n 0.1n 4.9n 10n)
Vreset reset 0 pwl(0 0 12n 0 12.1n 1.2)
Vlow low 0 0
Vhigh high 0 1.2
.model adc adc_bridge in_low=0.4 in_high=0.8
aadc [clock reset low low low low high high] [clk rst_n phase3 phase2 phase1 phase0 tx_mode update] adc
{model}
acontrol [clk rst_n phase3 phase2 phase1 phase0 tx_mode update]
+ [q_tx q_inv_i q_inv_q q_ci3 q_ci2 q_ci1 q_ci0 q_cq3 q_cq2 q_cq1 q_cq0] control
.model dac dac_bridge out_low=0 out_high=1.2 out_undef=0.6
adac [q_tx q_ci3 q_cq3] [tx ci3 cq3] dac
.control
setcs project = "{project}"
{link}
tran 0.1n 60n
let tx_level = v(tx)[length(time) - 1]
let ci3_level = v(ci3)[length(time) - 1]
let cq3_level = v(cq3)[length(time) - 1]
echo "levels $&tx_level $&ci3_level $&cq3_level"
.endc
.end
"""


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on the PATH")
    return path


def run_deck(folder, name, text, timeout=120):
    """Exit status and output of ngspice on a deck, with status None where it hung."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)
    print(f"running {name} in {folder}")
    try:
        result = subprocess.run([tool("ngspice"), "-b", name], cwd=folder, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, timeout=timeout)
    except subprocess.TimeoutExpired as hung:
        return None, (hung.stdout or b"").decode(errors="replace")
    return result.returncode, result.stdout.decode(errors="replace")


@pytest.fixture
def checkout(tmp_path):
    project = tmp_path / "CapsDir" / "Phasor"
    shutil.copytree(os.path.join(ROOT, "benches", "lib"), project / "benches" / "lib")
    shutil.copytree(os.path.join(ROOT, "tables"), project / "tables")
    return project


def test_setcs_keeps_the_case_of_the_project_path(checkout):
    status, output = run_deck(checkout / "Run", "table.sp", TABLE_DECK.format(assign="setcs", project=checkout))
    assert status == 0, output
    assert f"loading phase table {checkout}/tables/phase_table.ngs" in output
    assert f"table loaded from {checkout}, tx_max_state" in output


def test_set_lowercases_the_project_path(checkout):
    status, output = run_deck(checkout / "Run", "table.sp", TABLE_DECK.format(assign="set", project=checkout))
    assert status != 0
    assert f"{str(checkout).lower()}/benches/lib/load_table.ngs: No such file" in output
    assert "table loaded" not in output


def stepping_lines():
    """The stepping bench's d_cosim model line and the control line that links the logic."""
    with open(os.path.join(ROOT, "benches", "stepping.sp")) as handle:
        lines = [line.strip() for line in handle]
    model = [line for line in lines if line.startswith(".model control d_cosim")]
    link = [line for line in lines if line.startswith("shell ln ")]
    assert len(model) == 1 and len(link) == 1, "benches/stepping.sp: no single d_cosim model and link"
    return model[0], link[0]


@pytest.fixture
def compiled(checkout):
    program = checkout / "build" / "stepping" / "phase_ctrl_cosim.vvp"
    program.parent.mkdir(parents=True)
    command = [tool("iverilog"), "-g2012", "-I", os.path.join(ROOT, "rtl"), "-s", "phase_ctrl_cosim",
               "-o", str(program), os.path.join(ROOT, "benches", "phase_ctrl_cosim.sv"),
               os.path.join(ROOT, "rtl", "phase_ctrl.sv")]
    result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return checkout


def levels(output):
    found = [line.split()[1:] for line in output.splitlines() if line.startswith("levels ")]
    assert len(found) == 1, output
    return [float(value) for value in found[0]]


def test_stepping_bench_loads_the_logic_from_a_capitalized_checkout(compiled):
    model, link = stepping_lines()
    status, output = run_deck(compiled / "build" / "Run", "cosim.sp",
                              COSIM_DECK.format(model=model, link=link, project=compiled))
    assert status == 0, output
    assert "Unable to open" not in output
    assert levels(output) == pytest.approx([1.2, 1.2, 0.0], abs=0.01)

