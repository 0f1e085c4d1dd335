"""Tests of the logic in Icarus: band counter, registers, watchdog and the whole of pll_ctrl."""

import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
CASES = ROOT / "tests" / "cases"

# the plant's reference cycles for the specification's 3 us lock and 1.5 us relock
LOCK_CYCLES = 750
RELOCK_CYCLES = 375


def _sources():
    text = (RTL / "rtl.mk").read_text()
    match = re.search(r"RTL_SOURCES\s*:=\s*((?:.*\\\n)*.*)", text)
    if not match:
        raise AssertionError("no RTL_SOURCES in rtl/rtl.mk")
    return [ROOT / name for name in match.group(1).replace("\\\n", " ").split()]


def _build(directory, top, sources):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog is not installed")
    image = directory / f"{top}.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(image), *map(str, sources)],
                   check=True, capture_output=True, text=True)
    return image


def _run(image, *arguments):
    result = subprocess.run(["vvp", "-n", str(image), *arguments], capture_output=True, text=True,
                            timeout=300, cwd=image.parent)
    if result.returncode != 0 or "$finish called" not in result.stdout:
        raise AssertionError(f"{image.name} {' '.join(arguments)} did not finish:\n"
                             f"{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result.stdout


def _fields(line):
    """Numbers after each name in a line of name value pairs."""
    words = line.split()
    found = {}
    for name, value in zip(words, words[1:]):
        try:
            found[name] = float(value)
        except ValueError:
            continue
    return found


@pytest.fixture(scope="module")
def counter(tmp_path_factory):
    return _build(tmp_path_factory.mktemp("band_count"), "band_count_tb",
                  [RTL / "pll_pkg.sv", RTL / "band_count.sv", CASES / "band_count_tb.sv"])


@pytest.fixture(scope="module")
def registers(tmp_path_factory):
    sources = [RTL / name for name in ("pll_pkg.sv", "bit_sync.sv", "control_crossing.sv",
                                       "regs.sv")]
    return _build(tmp_path_factory.mktemp("regs"), "regs_tb", sources + [CASES / "regs_tb.sv"])


@pytest.fixture(scope="module")
def watchdog(tmp_path_factory):
    return _build(tmp_path_factory.mktemp("watchdog"), "watchdog_tb",
                  [RTL / "bit_sync.sv", RTL / "watchdog.sv", CASES / "watchdog_tb.sv"])


@pytest.fixture(scope="module")
def system(tmp_path_factory):
    return _build(tmp_path_factory.mktemp("pll_ctrl"), "pll_ctrl_tb",
                  _sources() + [CASES / "pll_ctrl_tb.sv"])


# band_count

def _windows(output):
    windows = [tuple(int(v) for v in re.findall(r"\d+", line))
               for line in output.splitlines() if line.startswith("window")]
    if "done" not in output.split():
        raise AssertionError("the command never finished")
    return windows


@pytest.mark.parametrize("offset, expected", [(224, 224), (176, 176), (296.5, 297), (300, 300)])
def test_count_follows_the_rate_above_and_below_lock(counter, offset, expected):
    # 176 a window steps cnt by 5 or 6 a cycle and 300 by 9 or 10, so the 28-count
    # wrap falls at different points of the 7-count and 4-round fields
    windows = _windows(_run(counter, "+case=count", f"+offset={offset}"))
    assert windows == [(37, expected, 1)]


def test_legs_count_every_leg_at_mid_band(counter):
    windows = _windows(_run(counter, "+case=legs", "+offset=200", "+legstep=20"))
    assert windows == [(16, 200, 2), (48, 220, 2), (80, 240, 2), (112, 260, 2)]


def test_wide_search_ends_with_both_neighbours_counted(counter):
    # count = 200 + 2 cap, so cap 11 is the last below 224 and cap 12 the first at it
    windows = _windows(_run(counter, "+case=wide", "+offset=200", "+slope=2"))
    assert [band for band, _, _ in windows] == [80, 72, 76, 74, 75]
    assert (75, 222, 3) in windows and (76, 224, 3) in windows


def test_wide_search_counts_code_0_when_every_trial_is_fast(counter):
    windows = _windows(_run(counter, "+case=wide", "+offset=230", "+slope=1"))
    assert [band for band, _, _ in windows] == [80, 72, 68, 66, 65, 64]
    assert windows[-1] == (64, 230, 3)


def test_narrow_search_counts_one_past_its_top(counter):
    # base 20 in leg 2, every code below the target, so cap 28 is counted as well
    windows = _windows(_run(counter, "+case=narrow", "+offset=150", "+slope=2"))
    assert windows == [(88, 198, 1), (90, 202, 1), (91, 204, 1), (92, 206, 1)]


def test_new_command_drops_the_search_and_carries_its_own_tag(counter):
    windows = _windows(_run(counter, "+case=abort", "+offset=224"))
    assert windows == [(16, 224, 1), (5, 224, 2)]


# regs

def _ndiv_rows(output):
    return {int(row["ndiv"]): row for row in map(_fields, output.splitlines())
            if "bad_n" in row}


def test_ndiv_outside_14_to_18_is_flagged_and_changes_nothing(registers):
    output = _run(registers)
    rows = _ndiv_rows(output)
    for value, previous in ((13, 16), (19, 16), (0, 16), (31, 16), (50, 18)):
        row = rows[value]
        assert row["bad_n"] == 1, value
        assert row["readback"] == previous and row["refb"] == previous, value
        assert row["events"] == 0, value


def test_ndiv_14_and_18_are_accepted_and_passed_on_once(registers):
    rows = _ndiv_rows(_run(registers))
    for value in (14, 18):
        assert rows[value]["bad_n"] == 0
        assert rows[value]["readback"] == value and rows[value]["refb"] == value
        assert rows[value]["events"] == 1


def test_two_ndiv_writes_in_one_transfer_pass_on_the_last(registers):
    lines = {line.split()[0]: _fields(line) for line in _run(registers).splitlines() if line}
    assert lines["pair"] == {"refb": 17, "events": 1}


def test_register_defaults_burst_and_read_back(registers):
    lines = {line.split()[0]: _fields(line) for line in _run(registers).splitlines() if line}
    assert lines["defaults"] == {"ndiv": 16, "kp": 17, "ki": 16, "enable": 0}
    # FINE above 64 is held at 64
    assert lines["burst"] == {"band": 86, "fine": 64, "gain": 77, "enable": 1, "preset": 1}
    assert lines["read"] == {"band": 85, "fine": 41, "gain": 77, "ratio1": 27, "state": 7,
                             "locked": 1}


# watchdog

def test_watchdog_flags_a_dead_or_stopped_ckr_and_tolerates_align(watchdog):
    lines = {line.split()[0]: line for line in _run(watchdog).splitlines() if line}
    assert lines["dead"] == "dead fault after 8"
    assert lines["cleared"] == "cleared 0"
    assert lines["running"] == "running no fault in 100"
    stopped = int(lines["stopped"].split()[-1])
    assert 8 <= stopped <= 11


# pll_ctrl around the behavioural plant

def _system(image, *arguments):
    output = _run(image, *arguments)
    rows = {}
    for line in output.splitlines():
        if line.startswith(("after", "before")):
            rows[" ".join(line.split()[:2])] = _fields(line)
        elif "cycles" in line:
            rows[line.split()[0]] = int(line.split()[-1])
    rows["lol_early"] = int(re.search(r"lol early (\d)", output).group(1))
    rows["output"] = output
    return rows


@pytest.mark.parametrize("n", [14, 18])
def test_startup_locks_with_a_trimmed_gain(system, n):
    rows = _system(system, "+case=startup", f"+n={n}")
    after = rows["after startup"]
    assert after["state"] == 7 and after["locked"] == 1 and after["cal_fail"] == 0
    assert rows["startup"] < LOCK_CYCLES
    assert after["gain"] == pytest.approx(after["plant_gain"], rel=0.10)
    assert rows["lol_early"] == 0


@pytest.mark.parametrize("plant", [["+lsb=10", "+fine_weight=0.000225"],
                                   ["+lsb=5", "+fine_weight=0.0009"]])
def test_trim_within_ten_percent_at_low_and_high_loop_gain(system, plant):
    # 0.4 and 3.2 times the plant's nominal g
    rows = _system(system, "+case=startup", "+n=16", *plant)
    after = rows["after startup"]
    assert after["state"] == 7 and after["cal_fail"] == 0
    assert after["gain"] == pytest.approx(after["plant_gain"], rel=0.10)


@pytest.mark.parametrize("first, second", [(14, 18), (18, 14), (16, 17)])
def test_relock_within_the_channel_change_time(system, first, second):
    rows = _system(system, "+case=relock", f"+n={first}", f"+next={second}")
    after = rows["after relock"]
    assert after["state"] == 7 and after["locked"] == 1 and after["ndiv"] == second
    assert rows["relock"] < RELOCK_CYCLES
    assert rows["lol_early"] == 0


def test_preset_acquire_locks_on_the_loaded_codes(system):
    rows = _system(system, "+case=preset")
    after = rows["after preset"]
    assert after["state"] == 7 and after["locked"] == 1
    assert after["gain"] == 77
    assert "geared cycles 64" in rows["output"]


def test_preset_resume_tracks_without_the_gear(system):
    rows = _system(system, "+case=resume")
    after = rows["after preset"]
    assert after["state"] == 7 and after["locked"] == 1
    assert "geared cycles 0" in rows["output"]


def test_relock_after_a_preset_start_uses_the_loaded_slope_and_ratios(system):
    rows = _system(system, "+case=preset", "+next=18")
    after = rows["after relock"]
    assert after["state"] == 7 and after["locked"] == 1 and after["band"] == 120
    assert rows["relock"] < RELOCK_CYCLES
    assert after["gain"] == pytest.approx(after["plant_gain"], rel=0.10)


def test_frequency_no_band_reaches_ends_in_calfail(system):
    # the plant's fastest code gives 4.3 GHz, short of 4.5 GHz
    rows = _system(system, "+case=startup", "+n=18", "+scale=0.9")
    after = rows["after startup"]
    assert after["state"] == 9 and after["cal_fail"] == 1 and after["cause"] == 0
    assert after["band"] == 48 and after["fine"] == 32


def test_dead_dco_ends_in_calfail_with_status_readable(system):
    rows = _system(system, "+case=startup", "+dead=1")
    after = rows["after startup"]
    assert after["state"] == 9 and after["cal_fail"] == 1 and after["cause"] == 2


def test_trim_with_the_tdc_saturated_is_rejected(system):
    # a 1 ps LSB makes the square wave run the TDC into its ends
    rows = _system(system, "+case=startup", "+lsb=1")
    after = rows["after startup"]
    assert after["state"] == 9 and after["cal_fail"] == 1 and after["cause"] == 1


def test_drift_while_locked_steps_the_cap_code_and_stays_locked(system):
    rows = _system(system, "+case=drift", "+n=16")
    before, after = rows["before drift"], rows["after drift"]
    assert after["state"] == 7 and after["locked"] == 1 and after["lol"] == 0
    assert after["band"] > before["band"]
    assert 8 < after["fine"] < 56


def test_channel_change_after_a_supply_rise_while_locked(system):
    # start-up at 0.95 of the plant's speed, 10 % faster while locked, then N = 14 to 18
    rows = _system(system, "+case=drift", "+n=14", "+scale=0.95", "+drift=0.10", "+next=18")
    drifted, after = rows["after drift"], rows["after relock"]
    assert drifted["state"] == 7 and drifted["lol"] == 0
    assert after["state"] == 7 and after["locked"] == 1 and after["ndiv"] == 18
    assert rows["relock"] < RELOCK_CYCLES
    # the gain follows the cap steps taken while the ring drifted
    assert after["gain"] == pytest.approx(after["plant_gain"], rel=0.05)


def test_outputs_known_from_reset_with_the_ring_stopped(system):
    output = _run(system, "+case=reset")
    assert "cycles with an unknown output 0" in output
