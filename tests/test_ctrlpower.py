import os
import subprocess
from pathlib import Path

import pytest

from fundax import ctrlpower
from fundax.ctrlpower import PowerError
from tb import run

CASES = Path(__file__).parent / "cases" / "ctrlpower"


def case(name):
    return (CASES / name).read_text()


# report_power

def test_power_report_known_answer():
    groups = ctrlpower.parse_power(case("power.rpt"))
    assert groups["Total"] == pytest.approx({"internal": 1.15e-3, "switching": 3.16e-4,
                                             "leakage": 3.5e-4, "total": 1.816e-3}, rel=1e-9)
    assert groups["Clock"] == pytest.approx({"internal": 5e-4, "switching": 2.4e-4,
                                             "leakage": 1e-5, "total": 7.5e-4}, rel=1e-9)
    assert groups["Sequential"]["switching"] == pytest.approx(2e-6, rel=1e-9)
    assert groups["Combinational"]["leakage"] == pytest.approx(2.5e-4, rel=1e-9)
    assert groups["Pad"]["switching"] == pytest.approx(4.4e-5, rel=1e-9)
    assert groups["Macro"]["leakage"] == pytest.approx(4e-5, rel=1e-9)


@pytest.mark.parametrize("name, message", [
    ("power_short_row.rpt", "not understood"),
    ("power_no_pad.rpt", "no Pad row"),
    ("power_total_swapped.rpt", "groups add up"),
    ("power_truncated.rpt", "ends before"),
])
def test_power_report_garbled(name, message):
    with pytest.raises(PowerError, match=message):
        ctrlpower.parse_power(case(name))


def test_power_report_missing():
    with pytest.raises(PowerError, match="no table"):
        ctrlpower.parse_power("")
    with pytest.raises(PowerError, match="no table"):
        ctrlpower.parse_power("Error: no liberty\n")


# report_activity_annotation

def test_annotation_known_answer():
    found = ctrlpower.parse_annotation(case("annotation.rpt"))
    assert found == {"annotated": 1197, "pins": 1200, "fraction": pytest.approx(0.9975)}


@pytest.mark.parametrize("name, message", [
    ("annotation_short_list.rpt", "counts 3 unannotated pins but lists 1"),
    ("annotation_saif.rpt", "activity from"),
])
def test_annotation_garbled(name, message):
    with pytest.raises(PowerError, match=message):
        ctrlpower.parse_annotation(case(name))


def test_annotation_missing():
    with pytest.raises(PowerError, match="lacks"):
        ctrlpower.parse_annotation("")
    with pytest.raises(PowerError, match="not understood"):
        ctrlpower.parse_annotation("Annotated 12 pin activities.\n")


def test_origins():
    assert ctrlpower.parse_origins(case("origins.rpt")) == {"clock": 2337, "unknown": 2, "vcd": 83914}
    with pytest.raises(PowerError, match="empty"):
        ctrlpower.parse_origins("\n")
    with pytest.raises(PowerError, match="not understood"):
        ctrlpower.parse_origins("vcd many\n")


# VCD windows

# A small dump in Icarus's layout: three clocks, a bus and one cell output
WINDOW_VCD = """\
$date
	today
$end
$version
	Icarus Verilog
$end
$timescale
	1ps
$end
$scope module pll_ctrl $end
$scope module routed $end
$var wire 1 ! refb $end
$var wire 1 " ckr $end
$var wire 1 # pclk $end
$var wire 4 $ word [3:0] $end
$scope module _100_ $end
$var wire 1 ! A $end
$var wire 1 % Y $end
$upscope $end
$upscope $end
$upscope $end
$enddefinitions $end
$comment Show the parameter values. $end
$dumpall
$end
#0
$dumpvars
0!
0"
0#
b0000 $
1%
$end
#1000
1!
1#
0%
#1500
1"
b0101 $
#2000
0!
0"
1%
#2500
0#
#3000
1!
1"
1#
b0110 $
0%
#4000
0!
"""


@pytest.fixture
def window_vcd(tmp_path):
    path = tmp_path / "window.vcd"
    path.write_text(WINDOW_VCD)
    return path


def test_windows(tmp_path, window_vcd):
    outputs = [tmp_path / "first.vcd", tmp_path / "second.vcd"]
    counts = ctrlpower.split_windows(window_vcd, [(0.5e-9, 2.5e-9), (2.5e-9, 4e-9)], outputs)
    header, _ = ctrlpower.read_header(window_vcd)

    first = outputs[0].read_text()
    assert first.startswith(header)
    assert first[len(header):].split() == [
        "#500", "$dumpvars", "0!", '0"', "0#", "b0000", "$", "1%", "$end",
        "#1000", "1!", "1#", "0%", "#1500", '1"', "b0101", "$", "#2000", "0!", '0"', "1%",
        "#2500", "0#"]
    assert counts[0] == {"!": 2, '"': 2, "#": 2, "$": 1, "%": 2}
    assert ctrlpower.clock_edges(header, counts[0]) == {"refb": 2, "ckr": 2, "pclk": 2}

    second = outputs[1].read_text()[len(header):].split()
    assert second[:9] == ["#2500", "$dumpvars", "0!", '0"', "0#", "b0101", "$", "1%", "$end"]
    assert second[-2:] == ["#4000", "0!"]
    assert counts[1] == {"!": 2, '"': 1, "#": 1, "$": 1, "%": 1}


def test_window_past_the_end(tmp_path, window_vcd):
    with pytest.raises(PowerError, match="before a window's end"):
        ctrlpower.split_windows(window_vcd, [(3e-9, 5e-9)], [tmp_path / "late.vcd"])


@pytest.mark.parametrize("line, message", [
    ("1&", "undeclared variable"),
    ("$dumpoff", "not understood"),
    ("#12x", "time stamp"),
    ("#10", "time runs back"),
])
def test_window_garbled(tmp_path, line, message):
    vcd = tmp_path / "garbled.vcd"
    vcd.write_text(WINDOW_VCD + line + "\n#5000\n")
    with pytest.raises(PowerError, match=message):
        ctrlpower.split_windows(vcd, [(0.5e-9, 2.5e-9)], [tmp_path / "out.vcd"])


def test_window_without_header(tmp_path):
    vcd = tmp_path / "bare.vcd"
    vcd.write_text("#0\n1!\n")
    with pytest.raises(PowerError, match="enddefinitions"):
        ctrlpower.split_windows(vcd, [(0, 1e-9)], [tmp_path / "out.vcd"])


# gate-level testbench

def test_wrappers():
    kit = ctrlpower.kit_cells([CASES / "kit.v"])
    assert kit["INVx1_ASAP7_75t_R"] == (["Y", "A"], ["Y"], False)
    assert kit["DFFHQNx1_ASAP7_75t_R"] == (["QN", "D", "CLK"], ["QN"], True)
    assert kit["ICGx1_ASAP7_75t_R"] == (["GCLK", "ENA", "SE", "CLK"], ["GCLK"], False)
    names = ctrlpower.netlist_cells(case("netlist.v"))
    assert names == ["DFFHQNx1_ASAP7_75t_SL", "INVx1_ASAP7_75t_SL"]
    text = ctrlpower.wrappers(names, kit)
    assert "always @(model_QN) QN <= model_QN;" in text
    assert "INVx1_ASAP7_75t_R model (.Y(Y), .A(A));" in text
    with pytest.raises(PowerError, match="no kit model"):
        ctrlpower.wrappers(["NAND2x1_ASAP7_75t_SL"], kit)


def test_testbench_top():
    netlist = case("netlist.v")
    assert ctrlpower.ports(netlist) == [("input", "", "ckr"), ("output", "", "lol_out"),
                                        ("input", "", "refb"), ("output", "", "stage_out"),
                                        ("input", "[15:0]", "q")]
    top = ctrlpower.testbench_top(netlist)
    assert "assign lol = ~routed.\\sequencer.lol$_DFF_PN0_ .QN;" in top
    assert ctrlpower.rename(netlist).startswith("module pll_ctrl_routed (")
    with pytest.raises(PowerError, match="0 flops hold sequencer.lol"):
        ctrlpower.testbench_top(netlist.replace("sequencer.lol", "sequencer.other"))
    with pytest.raises(PowerError, match="once"):
        ctrlpower.rename(netlist + netlist)


def gate_level(tmp_path, netlist_name, bench_name):
    netlist = case(netlist_name)
    kit = CASES / "kit.v"
    cells = ctrlpower.wrappers(ctrlpower.netlist_cells(netlist), ctrlpower.kit_cells([kit]))
    files = {"top.v": ctrlpower.testbench_top(netlist), "routed.v": ctrlpower.rename(netlist),
             "cells.v": cells}
    for name, text in files.items():
        (tmp_path / name).write_text(text)
    image = run.build(tmp_path, files=[tmp_path / name for name in files]
                      + [kit, CASES / bench_name], top="bench")
    return subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                          check=True).stdout


def test_gate_level_flops_take_the_old_value(tmp_path):
    output = gate_level(tmp_path, "netlist.v", "bench.v")
    assert "lol 0 lol_out 0 stage_out 1" in output


def test_gate_level_clock_gate(tmp_path):
    output = gate_level(tmp_path, "netlist_gated.v", "bench_gated.v")
    # The gated flop takes the value from before the edge, then holds with the gate closed.
    assert "open lol 1 gated_out 0" in output
    assert "closed lol 0 gated_out 0" in output


# the command

def fake_openroad(tmp_path, monkeypatch, script):
    folder = tmp_path / "bin"
    folder.mkdir()
    tool = folder / "openroad"
    tool.write_text("#!/bin/sh\n" + script)
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


@pytest.mark.parametrize("script, message", [
    ("exit 1\n", "exited with 1"),
    ("echo '[ERROR STA-0001] no design'\n", "exited with 0"),
    ("exit 0\n", "wrote no"),
    ("sleep 5\n", "ran over"),
])
def test_openroad_failures(tmp_path, monkeypatch, script, message):
    fake_openroad(tmp_path, monkeypatch, script)
    monkeypatch.setattr(ctrlpower, "OPENROAD_TIMEOUT", 1)
    with pytest.raises(PowerError, match=message):
        ctrlpower.openroad(tmp_path, ["a.lib"], tmp_path / "w.vcd", tmp_path / "reports")


def test_openroad_reports(tmp_path, monkeypatch):
    copies = "".join(f"cp {CASES / name}.rpt \"$CTRL_POWER_REPORTS\"/{name}.rpt\n"
                     for name in ("power", "annotation", "origins"))
    fake_openroad(tmp_path, monkeypatch, copies)
    found = ctrlpower.openroad(tmp_path, ["a.lib"], tmp_path / "w.vcd", tmp_path / "reports")
    assert found["power"]["Total"]["total"] == pytest.approx(1.816e-3)
    assert found["annotation"]["annotated"] == 1197


def test_missing_flow_fails(tmp_path, capsys):
    assert ctrlpower.main([str(tmp_path / "no-flow"), "--workdir", str(tmp_path / "work")]) == 1
    assert "missing" in capsys.readouterr().err


def test_printed_lines():
    power = ctrlpower.parse_power(case("power.rpt"))
    annotation = {"annotated": 1197, "pins": 1200, "fraction": 0.9975}
    window = {"start_s": 1e-6, "end_s": 3e-6, "power": power, "annotation": annotation}
    found = {"windows": {"startup": window, "locked": window},
             "cpu_s": {"simulation": 20.0, "total": 50.0}}
    printed = ctrlpower.lines(found)
    assert "ctrl_power_locked_mw = 1.816" in printed
    assert "ctrl_power_startup_mw = 1.816" in printed
    assert "ctrl_power_locked_clock_mw = 0.75" in printed
    assert "ctrl_power_locked_switching_mw = 0.316" in printed
    assert "ctrl_power_startup_annotated_pct = 99.75" in printed
    assert "ctrl_power_cpu_total_s = 50" in printed
