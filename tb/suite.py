"""The logic bench and the model's loop figures, each from one plant, as the benches print them."""

import pathlib

from . import instants, reset, run
from .figures import HOLD, RELOCK_LIMIT, START_LIMIT
from .measure import worst

LOGIC_CASES = ["startups", "relock_pairs", "bad_n", "out_of_band", "stopped_dco", "enable",
               "loss_of_lock", "drift", "supply_step", "preset_change", "write_instants"]
LOCK_PHASES = 16
RELOCK_PHASES = 4
T_REF = 4e-9


def _misses(records):
    return [record for record in records if "check" in record and not record["ok"]]


def _note(text):
    print(f"# {text}", flush=True)


def tally(records):
    """Prints every failed check and the count line; returns the checks and the misses."""
    checks = [record for record in records if "check" in record]
    misses = _misses(records)
    for record in misses:
        _note(f"miss: {record['case']}: {record['check']} ({record['detail']})")
    _note(f"{len(checks)} checks, {len(misses)} failed")
    return checks, misses


def write_outcomes(records):
    """Prints the seed of write_instants and its writes by the state they fell in."""
    for record in records:
        if record.get("measure") == "seed":
            _note(f"{record['case']}: seed {record['value']} ({record['variable']})")
        if record.get("measure") != "writes":
            continue
        tally = record["value"]
        tried = sum(counts["tried"] for counts in tally.values())
        kept = sum(counts["as_asked"] for counts in tally.values())
        _note(f"{record['case']}: {tried} writes, {kept} in trials that ended as asked")
        for state in instants.SEQUENCE:
            if state in tally:
                counts = tally[state]
                _note(f"{record['case']}: writes in {state}: {counts['tried']}, "
                      f"{counts['as_asked']} ended as asked")


def logic(params, workdir, report):
    """Reset test, then every case around the plant; prints the logic_ figures."""
    workdir = pathlib.Path(workdir)
    count, found = reset.unknowns(workdir / "reset")
    for line in found:
        _note(f"reset: unknown {line}")

    records = run.simulate(params, LOGIC_CASES, workdir / "cases")
    for record in records:
        if record.get("measure") in ("lock", "relock"):
            value = record["value"]
            shown = "never" if value is None else f"{value * 1e6:.3f} us"
            _note(f"{record['case']}: {record['label']} {shown}")
    write_outcomes(records)
    _, misses = tally(records)

    flagged = [record["value"] for record in records
               if record["case"] == "out_of_band" and record.get("measure") == "flagged"]
    if len(flagged) != 1:
        raise run.BenchError("the out-of-band case left no verdict")
    report("logic_failures", len(misses))
    report("logic_out_of_band_flagged", flagged[0])
    report("logic_reset_unknowns", count)


def trim_table(records):
    """Prints GAIN against the plant's 1/g at each start phase, a line for each channel and ring."""
    rows = {}
    for record in records:
        if record.get("measure") == "trim":
            value = record["value"]
            rows.setdefault((value["shift"], value["n"]), []).append(value)
    if not rows:
        raise run.BenchError("the trim cases left no reading")
    worst = None
    for (shift, n), values in sorted(rows.items()):
        errors = [value["gain"] / value["ideal"] - 1 for value in values]
        bands = sorted({(value["leg"], value["cap"]) for value in values})
        _note(f"trim at N = {n}, ring {shift * 100:+.2f} %: 1/g {values[0]['ideal']:.1f}, GAIN by phase "
              f"{' '.join(str(value['gain']) for value in values)}, bands {bands}")
        for value, error in zip(values, errors):
            if worst is None or abs(error) > abs(worst[0]):
                worst = (error, n, shift, value["phase"])
    error, n, shift, phase = worst
    _note(f"trim: worst {error * 100:+.1f} % at N = {n}, ring {shift * 100:+.2f} %, phase {phase}")


def model(params, workdir, report):
    """Lock and relock times and the loop's bandwidth and peaking at the RTL's own GAIN."""
    workdir = pathlib.Path(workdir)
    image = run.build(workdir / "image")
    locks = run.simulate(params, ["model_lock"], workdir / "lock", {"lock_phases": LOCK_PHASES},
                         image=image)
    calibration = {str(record["n"]): record["value"] for record in locks
                   if record.get("measure") == "calibration"}
    relocks = run.simulate(params, ["model_relock"], workdir / "relock",
                           {"relock_phases": RELOCK_PHASES, "calibration": calibration}, image=image)

    # A case that never settles counts as the length of its record, a bound below its
    # real time that already fails the row.
    lock = {f"N = {r['n']}, phase {r['phase']}": r["value"] for r in locks if r.get("measure") == "lock"}
    relock = {f"{r['start']} to {r['end']}{' after preset' if r['preset'] else ''}, phase {r['phase']}":
              r["value"] for r in relocks if r.get("measure") == "relock_time"}
    if len(lock) != 5 * LOCK_PHASES or len(relock) != 20 * RELOCK_PHASES:
        raise run.BenchError(f"{len(lock)} lock and {len(relock)} relock times where "
                             f"{5 * LOCK_PHASES} and {20 * RELOCK_PHASES} were due")
    figures = {}
    for name, times, limit in (("model_lock_us", lock, START_LIMIT), ("model_relock_us", relock,
                                                                      RELOCK_LIMIT)):
        label, value = worst(times)
        never = [key for key, time in times.items() if time is None]
        if never:
            _note(f"{name}: never settled: {', '.join(never)}")
            value = (limit + HOLD) * T_REF
        _note(f"{name}: worst {label}")
        figures[name] = value * 1e6

    trims = run.simulate(params, ["model_trim"], workdir / "trim", {"trim_phases": LOCK_PHASES},
                         image=image)
    trim_table(trims)

    settings = [r["value"] for r in locks + relocks if r.get("measure") == "setting"]
    unstable = [s["label"] for s in settings if s["bandwidth"] is None]
    stable = [s for s in settings if s["bandwidth"] is not None]
    if not stable:
        raise run.BenchError("no locked setting to read the loop's bandwidth from")
    low = min(stable, key=lambda s: s["bandwidth"])
    high = max(stable, key=lambda s: s["bandwidth"])
    peak = max(stable, key=lambda s: s["peaking"])
    for what, setting in (("least bandwidth", low), ("most bandwidth", high), ("most peaking", peak)):
        _note(f"{what}: {setting['label']} (GAIN {setting['gain']}, loop gain "
              f"{setting['loop_gain']:.3f})")
    if unstable:
        _note(f"unstable at the GAIN set: {', '.join(unstable)}")
    misses = _misses(locks + relocks + trims)
    for record in misses:
        _note(f"model miss: {record['check']} ({record['detail']})")

    report("model_lock_us", figures["model_lock_us"])
    report("model_relock_us", figures["model_relock_us"])
    report("model_bw_min_mhz", low["bandwidth"] / 1e6)
    report("model_bw_max_mhz", high["bandwidth"] / 1e6)
    # an unstable setting has no peak to print, so the row is failed outright
    report("model_peaking_db", 99.0 if unstable else peak["peaking"])
    report("model_settings", len(settings))
    return stable
