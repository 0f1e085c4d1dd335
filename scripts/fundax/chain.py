"""Power of the whole analog chain at 4.5 GHz."""

import pathlib

from fundax import dco, ngspice

DECK = "benches/chain.sp"
F_POWER = 4.5e9
CYCLES = 4
FIGURES = ("chain_power_mw", "chain_dco_mw", "chain_outbuf_mw", "chain_divider_mw",
           "chain_tdc_mw", "chain_fout_ghz", "chain_div_mhz")


def power(design, workdir, f_target=F_POWER):
    """Every block on transistors at the codes for f_target, divider at N = 18, and the fine LSB there."""
    workdir = pathlib.Path(workdir)
    # The chain only has to run near f_target, so the preset skips the loop deck's fine step.
    codes = dco.preset(design, workdir / "preset", f_target, max_step=None)
    # Runs from uic have aborted on a timestep too small at node en in the first
    # picoseconds (ff_0p735v_m40c), so a run is repeated twice with finer steps.
    for refine in (1, 2, 4):
        params = {"leg": codes["leg"], "cap": codes["cap"], "fine": codes["fine"],
                  "fguess": f"{codes['f_hz']:.6g}", "refine": refine, "ncycles": CYCLES}
        try:
            values = ngspice.run(DECK, workdir / f"run{refine}", design, params=params, expected=FIGURES)
            break
        except ngspice.SimError:
            log = workdir / f"run{refine}" / "run.log"
            aborted = log.exists() and "timestep too small" in log.read_text().lower()
            if not aborted or refine == 4:
                raise
    if abs(values["chain_fout_ghz"] * 1e9 - f_target) > 0.01 * f_target:
        raise ngspice.SimError(f"chain ran at {values['chain_fout_ghz']:.4g} GHz, not near {f_target / 1e9:.4g}")
    result = {name[len("chain_"):]: values[name] for name in FIGURES}
    result["fine_lsb_mhz"] = codes["kfine_hz"] / 1e6
    return result
