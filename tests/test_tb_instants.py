"""Tests of the seeded write plans of write_instants and of what a run of writes asks for."""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tb import instants  # noqa: E402
from tb.instants import CAL_START, EN, RESUME, PlanError  # noqa: E402


def _every(n):
    return True


def _not_18(n):
    return n != 18


# plans

def test_a_seed_gives_the_same_instants_every_time():
    first, again, other = instants.plan(1), instants.plan(1), instants.plan(2)
    assert first == again
    assert first != other
    # the default seed's first trial, which the logic bench document's figures come from
    assert (first[0].state, first[0].route, first[0].delay_ps) == ("ALIGN", "relock", 1998)
    assert first[0].writes == (instants.Write("NDIV", 29, 0),)


@pytest.mark.parametrize("seed", [0, 1, 7, 1234])
def test_every_state_gets_writes_and_the_count_is_reached(seed):
    trials = instants.plan(seed, writes=64)
    assert {trial.state for trial in trials} == set(instants.STATES)
    assert sum(len(trial.writes) for trial in trials) >= 64
    for trial in trials:
        assert 0 <= trial.delay_ps < instants.SPANS[trial.state]
        assert 1 <= len(trial.writes) <= 4 and trial.writes[0].gap_ps == 0
        assert (trial.route == "calfail") == (trial.state == "CALFAIL")
        if trial.route == "calfail":
            assert trial.start == 18
        if trial.route == "relock":
            assert trial.relock_to in instants.CHANNELS and trial.relock_to != trial.start


def test_a_shorter_state_list_is_covered_alone():
    trials = instants.plan(3, states=["ALIGN", "CALFAIL"], writes=5)
    assert {trial.state for trial in trials} == {"ALIGN", "CALFAIL"}
    assert sum(len(trial.writes) for trial in trials) >= 5


def test_writes_mix_registers_values_and_gaps():
    writes = [write for trial in instants.plan(1, writes=200) for write in trial.writes]
    values = {write.value for write in writes if write.register == "NDIV"}
    assert set(instants.CHANNELS) <= values
    assert values - set(instants.CHANNELS) and max(values) > 31
    controls = [write.value for write in writes if write.register == "CTRL"]
    assert any(not value & EN for value in controls) and any(value & RESUME for value in controls)
    gaps = [write.gap_ps for trial in instants.plan(1, writes=200) for write in trial.writes[1:]]
    assert 0 in gaps and max(gaps) > instants.SHORT_GAP_PS


def test_a_ctrl_write_that_turns_the_logic_on_or_off_stands_before_the_next():
    for seed in range(20):
        for trial in instants.plan(seed):
            on, switched = True, None
            for write in trial.writes:
                if switched is not None:
                    switched += write.gap_ps + instants.PCLK_PS // 2
                if write.register != "CTRL":
                    continue
                if switched is not None:
                    assert switched >= instants.CTRL_HOLD_PS, (seed, trial.index)
                now_on = bool(write.value & EN) and (on or bool(write.value & CAL_START))
                switched = 0 if now_on != on else None
                on = now_on


@pytest.mark.parametrize("seed", [-1, 1.5, "1", True, None])
def test_a_bad_seed_fails(seed):
    with pytest.raises(PlanError):
        instants.plan(seed)


@pytest.mark.parametrize("states", [[], ["LOCKED", "LOCKED"], ["LOCKED", "IDLE"], ["locked"]])
def test_a_bad_state_list_fails(states):
    with pytest.raises(PlanError):
        instants.plan(1, states=states)


@pytest.mark.parametrize("writes", [0, 7, 8.0, False])
def test_too_few_writes_for_the_states_fails(writes):
    with pytest.raises(PlanError):
        instants.plan(1, writes=writes)


# what the writes ask for

START = [("NDIV", 16, "OFF", False), ("CTRL", EN | CAL_START, "OFF", False)]


def test_a_start_asks_for_lock_within_the_start_up_budget():
    ask = instants.ask(START, _every)
    assert ask == instants.Ask("LOCKED", 16, False, "start-up", 1)


def test_a_change_after_the_first_lock_is_a_relock_and_before_it_a_start_up():
    locked = START + [("NDIV", 17, "LOCKED", True)]
    assert instants.ask(locked, _every) == instants.Ask("LOCKED", 17, False, "relock", 2)
    trimming = START + [("NDIV", 14, "TRIM", False)]
    assert instants.ask(trimming, _every) == instants.Ask("LOCKED", 14, False, "start-up", 2)
    searching = START + [("NDIV", 15, "SEARCH", True)]
    assert instants.ask(searching, _every).kind == "start-up"


def test_en_low_asks_for_off_and_a_restart_needs_cal_start():
    off = START + [("CTRL", CAL_START, "LOCKED", True)]
    assert instants.ask(off, _every) == instants.Ask("OFF", 16, False, None, 2)
    still_off = off + [("CTRL", EN, "OFF", False)]
    assert instants.ask(still_off, _every).end == "OFF"
    again = still_off + [("CTRL", EN | CAL_START, "OFF", False)]
    assert instants.ask(again, _every) == instants.Ask("LOCKED", 16, False, "start-up", 4)


def test_cal_start_and_resume_change_nothing_while_running():
    writes = START + [("CTRL", EN, "SEARCH", False), ("CTRL", EN | RESUME, "ALIGN", False)]
    assert instants.ask(writes, _every) == instants.Ask("LOCKED", 16, False, "start-up", 1)


def test_an_out_of_band_value_is_flagged_and_keeps_the_channel():
    writes = START + [("NDIV", 19, "LOCKED", True)]
    assert instants.ask(writes, _every) == instants.Ask("LOCKED", 16, True, "start-up", 1)
    cleared = writes + [("NDIV", 15, "LOCKED", True)]
    assert instants.ask(cleared, _every) == instants.Ask("LOCKED", 15, False, "relock", 3)
    off = [("NDIV", 200, "OFF", False)]
    assert instants.ask(off, _every) == instants.Ask("OFF", 16, True, None, None)


def test_calfail_holds_until_en_falls():
    failed = [("NDIV", 18, "OFF", False), ("CTRL", EN | CAL_START, "OFF", False)]
    assert instants.ask(failed, _not_18).end == "CALFAIL"
    ignored = failed + [("NDIV", 16, "CALFAIL", False)]
    assert instants.ask(ignored, _not_18) == instants.Ask("CALFAIL", 16, False, "start-up", 1)
    # the same write before the fall changes the channel
    early = failed + [("NDIV", 16, "SEARCH", False)]
    assert instants.ask(early, _not_18) == instants.Ask("LOCKED", 16, False, "start-up", 2)
    restarted = ignored + [("CTRL", CAL_START, "CALFAIL", False),
                           ("CTRL", EN | CAL_START, "OFF", False)]
    assert instants.ask(restarted, _not_18) == instants.Ask("LOCKED", 16, False, "start-up", 4)


def test_a_calfail_where_the_ring_reaches_n_is_not_taken_as_asked():
    writes = START + [("NDIV", 17, "CALFAIL", False)]
    assert instants.ask(writes, _every) == instants.Ask("LOCKED", 17, False, "start-up", 2)


@pytest.mark.parametrize("write", [("NDIV", 16, "IDLE", False), ("KP", 3, "OFF", False)])
def test_an_unknown_state_or_register_fails(write):
    with pytest.raises(PlanError):
        instants.ask(START + [write], _every)
