"""Encoder RTL under Icarus and Yosys."""

import re
from pathlib import Path

import pytest

from tools import run, tool

ROOT = Path(__file__).resolve().parents[1]
ENCODER = ROOT / "rtl" / "vibfa_encoder.sv"
BENCH = ROOT / "tests" / "encoder_tb.sv"
COSIM = ROOT / "benches" / "cosim" / "vibfa_encoder_cosim.sv"


@pytest.mark.parametrize("wake_cycles", [12, 5])
def test_encoder_bench(tmp_path, wake_cycles):
    iverilog = tool("iverilog")
    vvp = tool("vvp")
    image = tmp_path / "encoder_tb.vvp"

    result, output = run(
        [iverilog, "-g2012", "-s", "encoder_tb", f"-Pencoder_tb.WAKE_CYCLES={wake_cycles}",
         "-o", str(image), str(BENCH), str(ENCODER)],
        tmp_path)
    assert result.returncode == 0, output

    result, output = run([vvp, "-n", str(image)], tmp_path)
    failures = [line for line in output.splitlines() if "FAIL" in line]
    for line in failures:
        print(line)
    assert result.returncode == 0, output
    assert not failures, f"{len(failures)} failures"

    summary = re.search(r"encoder_tb: WAKE_CYCLES=(\d+), (\d+) checks, (\d+) failures", output)
    assert summary, output
    assert int(summary.group(1)) == wake_cycles
    assert int(summary.group(2)) > 7000
    assert int(summary.group(3)) == 0
    assert re.search(r"^PASS$", output, re.MULTILINE), output

    # Release to VALID stays inside 150 ns at the default count
    wakes = [int(ps) for ps in re.findall(r"VALID \d+ falling edges, (\d+) ps after", output)]
    assert len(wakes) == 2, output
    if wake_cycles == 12:
        assert max(wakes) < 150000


def test_cosim_wrapper_builds(tmp_path):
    iverilog = tool("iverilog")
    result, output = run(
        [iverilog, "-g2012", "-s", "vibfa_encoder_cosim", "-o", str(tmp_path / "cosim.vvp"),
         str(COSIM), str(ENCODER)],
        tmp_path)
    assert result.returncode == 0, output
    assert (tmp_path / "cosim.vvp").is_file()


def test_synthesis_has_no_latch(tmp_path):
    yosys = tool("yosys")
    script = f"read_slang {ENCODER}; synth -top vibfa_encoder; check -assert; stat"
    result, output = run([yosys, "-p", script], tmp_path)
    assert result.returncode == 0, output

    stat = output[output.rindex("Printing statistics"):]
    cells = dict((name, int(count))
                 for count, name in re.findall(r"^\s+(\d+)\s+(\$\S+)\s*$", stat, re.MULTILINE))
    assert cells, stat
    latches = {name: count for name, count in cells.items()
               if "LATCH" in name.upper() or name.startswith("$_SR_")}
    assert not latches, latches

    # Synchroniser 2, comparator word 17, code 6, wake count 4 and VALID 1
    flops = sum(count for name, count in cells.items() if "DFF" in name.upper())
    assert flops == 30, cells
