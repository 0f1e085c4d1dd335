"""Preset codes and fitted block figures for the loop runs at one corner."""

import pathlib

from fundax import dco, divider, ngspice, tdc
from fundax.loop import STEP_CODES

F_LOCK = 4.0e9
DIVIDE = 16


def _codes_and_count(design, workdir, f_target):
    codes = dco.preset(design, workdir / "dco", f_target)
    with ngspice.workers(1) as pool:
        gain = pool.submit(dco.step_gain, design, workdir / "dco", codes, STEP_CODES)
        count = divider.count(design, workdir / "divider", DIVIDE, codes["f_hz"])
        codes.update(gain.result())
    return codes, count


def loop_preset(design, workdir, f_target=F_LOCK):
    """DCO codes for f_target, with the divider and TDC figures of this corner's benches.

    The TDC sweep needs nothing from the DCO runs, so it runs beside them, one
    single-threaded ngspice each, and the loop runs start sooner.
    """
    workdir = pathlib.Path(workdir)
    with ngspice.workers(2) as pool:
        # the loop needs the TDC's step and offset, not its power run
        sweep = pool.submit(tdc.sweep, design, workdir / "tdc", *tdc.CORNER_WINDOW)
        codes, count = _codes_and_count(design, workdir, f_target)
        table = sweep.result()[0]
    if not count["exact"]:
        raise dco.DcoError(f"the divider does not divide by {DIVIDE} at {codes['f_hz'] / 1e9:.4g} GHz")
    converter = tdc.linearity(table)
    lsb = converter["lsb_ps"] * 1e-12
    codes.update({
        "div_first": count["start_cycles"],
        "div_delay_s": count["delay_ps"] * 1e-12,
        "tdc_lsb_s": lsb,
        # delay of the first stage, so that offset + 8 LSB is the code 7 to 8 transition
        "tdc_offset_s": converter["offset_ps"] * 1e-12 - 8 * lsb,
    })
    return codes
