"""The logic top and its calibration under Icarus, Verilator and Yosys."""

import os
import re
from pathlib import Path

import pytest

from tools import run as run_tool, tool

ROOT = Path(__file__).resolve().parents[1]
RTL = [ROOT / "rtl" / name for name in ("vibfa_logic.sv", "vibfa_calibration.sv", "vibfa_clock_gate.sv", "vibfa_encoder.sv")]
COSIM = ROOT / "benches" / "cosim" / "vibfa_logic_cosim.sv"
INCLUDE = ROOT / "benches" / "logic.inc"


def run(command, cwd, timeout=120):
    return run_tool(command, cwd, timeout)


def test_cosim_wrapper_builds(tmp_path):
    result, text = run([tool("iverilog"), "-g2012", "-s", "vibfa_logic_cosim", "-o", str(tmp_path / "cosim.vvp"),
                        str(COSIM)] + [str(path) for path in RTL], tmp_path)
    assert result.returncode == 0, text


# The shim keeps one 32-bit word a port, so no output port of the wrapper may be wider.
def test_cosim_ports_fit_the_shim():
    widths = [int(last) + 1 for last in re.findall(r"(?:input|output)\s+wire\s+\[0:(\d+)\]", COSIM.read_text())]
    assert widths[0] == 20
    assert sum(widths[1:]) == 127
    assert max(widths) <= 32


# The include's lists follow the calibration interface: 20 nodes in, 127 out, in order.
def test_include_lists():
    text = INCLUDE.read_text().replace("\n+", " ")
    lists = re.findall(r"\[([^\]]*)\]", text)
    inputs = ["clk", "pd", "cal"] + [f"fine{j}" for j in range(12)] + [f"coarse{k}" for k in range(1, 6)]
    outputs = [f"code{b}" for b in range(6)] + ["valid", "calmode"] + \
        [f"trim{j}_{b}" for j in range(17) for b in range(7)]
    assert lists[0].split() == inputs
    assert lists[2].split() == ["d_" + name for name in inputs]
    assert lists[3].split() == ["d_" + name for name in outputs]
    assert lists[5].split() == outputs
    assert re.search(r"^Vcal cal 0 \{dvdd\}$", INCLUDE.read_text(), re.MULTILINE)
    for name in outputs:
        assert re.search(rf"^Cload_{name} {name} 0 5f$", INCLUDE.read_text(), re.MULTILINE), name


def test_verilator_lint(tmp_path):
    result, text = run([tool("verilator"), "--lint-only", "-Wall", "--top-module", "vibfa_logic"]
                       + [str(path) for path in RTL], tmp_path)
    assert result.returncode == 0, text
    assert "%Warning" not in text and "%Error" not in text, text


# The one latch is the kit's clock gate, which read_slang places under SYNTHESIS.
def test_synthesis_has_no_latch(tmp_path):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        pytest.fail("PDK_ROOT is not set")
    cells = Path(pdk) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
    script = (f"read_liberty -lib {cells}; read_slang {' '.join(str(path) for path in RTL)} --top vibfa_logic; "
              "synth -top vibfa_logic; check -assert; stat")
    result, text = run([tool("yosys"), "-p", script], tmp_path)
    assert result.returncode == 0, text
    stat = text[text.rindex("Printing statistics"):]
    assert "$_DLATCH" not in stat, stat
    assert re.search(r"^\s+1\s+sg13g2_lgcp_1$", stat, re.MULTILINE), stat
