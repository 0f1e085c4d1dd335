"""Plant parameters to and from JSON, to hand them to the simulator's Python."""

import json
import math

from model.plant import DcoTable, ModelError, Params, Tdc


def to_dict(params):
    dco = params.dco
    if not isinstance(dco, DcoTable):
        raise ModelError(f"only a DcoTable can be handed over, not {type(dco).__name__}")
    return {
        "dco": {"resistance": list(dco.resistance), "load": list(dco.load),
                "msb_weight": dco.msb_weight, "fine_weight": dco.fine_weight},
        "transitions": list(params.tdc.transitions),
        "start_cycles": params.start_cycles,
        "div_delay": params.div_delay,
        "ckr_delay": params.ckr_delay,
    }


def from_dict(data):
    try:
        dco = data["dco"]
        table = DcoTable(dco["resistance"], dco["load"], dco["msb_weight"], dco["fine_weight"])
        numbers = [data["div_delay"], data["ckr_delay"]]
        if not all(isinstance(x, (int, float)) and math.isfinite(x) for x in numbers):
            raise ModelError(f"plant delays {numbers!r} are not finite numbers")
        return Params(table, Tdc(data["transitions"]), int(data["start_cycles"]),
                      float(data["div_delay"]), float(data["ckr_delay"]))
    except (KeyError, TypeError) as error:
        raise ModelError(f"plant file lacks {error}") from None


def dump(params, path):
    path.write_text(json.dumps(to_dict(params), indent=1))


def load(path):
    return from_dict(json.loads(path.read_text()))


def scaled(table, factor):
    """The same table with every frequency times factor."""
    return DcoTable([r / factor for r in table.resistance], table.load, table.msb_weight,
                    table.fine_weight)
