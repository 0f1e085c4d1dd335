"""Tests of the Icarus reset test on the product RTL and on copies with a planted unknown."""

import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tb import reset  # noqa: E402
from tb.run import BenchError, sources  # noqa: E402

PATCH = ROOT / "tests" / "cases" / "reset_cap_unreset.patch"


def _copy(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    return copy, [copy / "rtl" / path.name for path in sources()]


def test_product_rtl_leaves_no_output_unknown(tmp_path):
    count, found = reset.unknowns(tmp_path)
    assert count == 0, found


def test_a_register_without_reset_is_counted(tmp_path):
    copy, files = _copy(tmp_path)
    subprocess.run(["git", "apply", str(PATCH)], cwd=copy, check=True)
    assert "cap <= MID_CAP" not in (copy / "rtl" / "code_register.sv").read_text()
    count, found = reset.unknowns(tmp_path / "run", files)
    # the cap output, and BAND's read-back once CKR has carried it over
    bits = sorted(line.split()[0] for line in found)
    assert count == 10
    assert bits == [f"cap[{bit}]" for bit in range(5)] + [f"read_data@2[{bit}]" for bit in range(5)]


def test_a_value_given_at_declaration_is_counted(tmp_path):
    source = tmp_path / "held.sv"
    source.write_text(
        "module held (input logic clk, output logic [3:0] q);\n"
        "  logic [3:0] count = 4'd0;\n"
        "  bit flag;\n"
        "  localparam int WIDTH = 4;\n"
        "  function automatic logic [3:0] twice(input logic [3:0] x);\n"
        "    logic [3:0] y = x;\n"
        "    return y << 1;\n"
        "  endfunction\n"
        "  initial q = '0;\n"
        "  always_ff @(posedge clk) count <= twice(count);\n"
        "endmodule\n")
    found = reset.initialised([source])
    assert [line.split(":")[1] for line in found] == ["2", "3", "9"]


def test_a_reset_test_that_cannot_build_fails(tmp_path):
    copy, files = _copy(tmp_path)
    (copy / "rtl" / "code_register.sv").unlink()
    with pytest.raises(BenchError):
        reset.unknowns(tmp_path / "run", files)
