"""Power of the whole analog chain at 4.5 GHz."""

import pathlib

from fundax import dco, ngspice

DECK = "benches/chain.sp"
F_POWER = 4.5e9
CYCLES = 4
FIGURES = ("chain_power_mw", "chain_dco_mw", "chain_outbuf_mw", "chain_divider_mw",
           "chain_tdc_mw", "chain_fout_ghz", "chain_div_mhz")


def power(design, workdir, f_target=F_POWER):
    """Every block on transistors at the codes for f_target, divider at N = 18."""
    workdir = pathlib.Path(workdir)
    codes = dco.preset(design, workdir / "preset", f_target)
    params = {"leg": codes["leg"], "cap": codes["cap"], "fine": codes["fine"],
              "fguess": f"{codes['f_hz']:.6g}", "ncycles": CYCLES}
    values = ngspice.run(DECK, workdir / "run", design, params=params, expected=FIGURES)
    if abs(values["chain_fout_ghz"] * 1e9 - f_target) > 0.01 * f_target:
        raise ngspice.SimError(f"chain ran at {values['chain_fout_ghz']:.4g} GHz, not near {f_target / 1e9:.4g}")
    return {name[len("chain_"):]: values[name] for name in FIGURES}
