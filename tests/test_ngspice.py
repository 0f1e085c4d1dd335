import pytest

from fundax import ngspice

LOG = """Circuit: fundax bench
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
tfirst              =  1.234000e-09 targ=  1.234000e-09 trig=  0.000000e+00
dco_freq = 4.001379e+09
chain_power_mw      =  2.00638e+00
"""


def test_measures_read_with_their_values():
    values = ngspice.check_log(LOG, expected=["dco_freq", "chain_power_mw"])
    assert values["dco_freq"] == pytest.approx(4.001379e9)
    assert values["chain_power_mw"] == pytest.approx(2.00638)
    assert values["tfirst"] == pytest.approx(1.234e-9)


def test_failed_measure_raises():
    with pytest.raises(ngspice.SimError, match="tlast"):
        ngspice.check_log(LOG + "tlast               =   failed\n")


def test_missing_measure_raises():
    with pytest.raises(ngspice.SimError, match="tdc_lsb_ps"):
        ngspice.check_log(LOG, expected=["tdc_lsb_ps"])


@pytest.mark.parametrize("line", [
    "doAnalyses: TRAN:  Timestep too small; time = 2.05288e-07, timestep = 5e-24: cause unrecorded.",
    "run simulation(s) aborted",
    "Error: Could not find include file header.spice",
    "Error on line 12 : unknown subckt: xdco",
])
def test_aborted_run_raises_even_with_measures(line):
    with pytest.raises(ngspice.SimError):
        ngspice.check_log(LOG + line + "\n", expected=["dco_freq"])


def test_garbled_value_is_not_a_measure():
    assert "dco_freq" not in ngspice.parse_measures("dco_freq = 4.0.1e9x\n")


DECK = """* count test
.subckt inv a y vdd vss
Np y a vdd vdd pmos_lvt nfin=1
Nn y a vss vss nmos_lvt nfin=1
.ends
.subckt pair a y vdd vss
X1 a m vdd vss inv
X2 m y vdd vss inv
.ends pair
Xa in mid vdd 0 pair
Xb mid out vdd 0 inv
N1 out in 0 0 nmos_lvt nfin=2
"""


def test_device_count_expands_subcircuits():
    assert ngspice.device_count(DECK) == 7


def test_device_count_with_an_undefined_subcircuit_raises():
    with pytest.raises(ngspice.SimError, match="nand"):
        ngspice.device_count(DECK + "Xc a b vdd 0 nand\n")


NESTED = """.subckt outer a vdd vss
.subckt inner a vdd vss
N1 a a vss vss nmos_lvt nfin=1
.ends inner
X1 a vdd vss inner
X2 a vdd vss inner
N2 a a vdd vdd pmos_lvt nfin=1
.ends outer
Xo n vdd 0 outer
"""


def test_device_count_with_a_nested_subcircuit():
    assert ngspice.device_count(NESTED + "Xp n vdd 0 outer\n") == 6


def test_row_corners_of_a_typical_row_and_an_every_corner_row():
    assert ngspice.row_corners("power") == ["tt_0p70v_25c"]
    assert len(ngspice.row_corners("range_high")) == 5


def test_row_corners_of_an_unknown_row_fails():
    with pytest.raises(KeyError):
        ngspice.row_corners("no_such_row")
