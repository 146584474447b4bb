import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
KIT = CASES / "kit_cells.spice"


def write_spice(case, output, *options):
    return subprocess.run([sys.executable, str(ROOT / "flow" / "write_spice.py"), str(CASES / f"{case}.v"),
                           str(KIT), str(output), *options], capture_output=True, text=True)


@pytest.mark.parametrize("case", ["two_cells", "names"])
def test_expected_spice(case, tmp_path):
    output = tmp_path / f"{case}.sp"
    result = write_spice(case, output)
    assert result.returncode == 0, result.stderr
    lines = output.read_text().splitlines()
    assert lines[0].startswith(f"* Generated from {CASES / case}.v by python3 ")
    assert "write_spice.py" in lines[0]
    assert lines[1:] == (CASES / f"{case}.sp").read_text().splitlines()


def test_port_order(tmp_path):
    output = tmp_path / "two_cells.sp"
    result = write_spice("two_cells", output, "--ports", "vdd vss q d rst_n clk")
    assert result.returncode == 0, result.stderr
    assert output.read_text().splitlines()[1] == ".subckt two_cells vdd vss q d rst_n clk"

    result = write_spice("two_cells", output, "--ports", "clk rst_n d q vdd")
    assert result.returncode == 1
    assert "not clk rst_n d q vdd" in result.stderr


@pytest.mark.parametrize("case, message", [
    ("garbled", "garbled.v:4: cannot parse '# ;'"),
    ("unknown_cell", "unknown_cell.v:4: cell sky130_fd_sc_hd__inv_7 of 'u_inv' is not in the kit"),
    ("foreign_pin", "foreign_pin.v:4: pin B of 'u_inv' is not a pin of sky130_fd_sc_hd__inv_1"),
    ("open_input", "open_input.v:5: pin RESET_B of 'u_flop' (sky130_fd_sc_hd__dfrtp_1) is left unconnected"),
])
def test_fails_loudly(case, message, tmp_path):
    output = tmp_path / f"{case}.sp"
    result = write_spice(case, output)
    assert result.returncode == 1
    assert message in result.stderr
    assert not output.exists()
