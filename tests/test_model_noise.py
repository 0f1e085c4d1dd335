import math

import numpy as np
import pytest

from model import noise, zdomain


def nominal_loop(n=18):
    kp, ki = zdomain.gains(17, 16, 1.0)
    return noise.Loop(kp, ki, 0.15, n)


def quiet(**change):
    fields = {"dco_thermal": 0.0, "dco_flicker": 0.0, "tdc_lsb": 10e-12, "fine_step": 2e6, "edges": {}}
    fields.update(change)
    return noise.Sources(**fields)


def test_dco_quantisation_of_a_2_mhz_step_is_about_1_09_ps():
    # first design review, DR10: 2 MHz fine step at 250 MHz, 4.5 GHz out
    figure = noise.jitter(nominal_loop(), quiet())["DCO quantisation"]
    assert figure == pytest.approx(1.09e-12, rel=0.10)


def test_tdc_quantisation_of_a_10_ps_step_is_about_0_9_ps():
    figure = noise.jitter(nominal_loop(), quiet())["TDC quantisation"]
    assert figure == pytest.approx(0.9e-12, rel=0.10)


def test_quantisation_terms_scale_with_their_steps():
    small = noise.jitter(nominal_loop(), quiet())
    large = noise.jitter(nominal_loop(), quiet(tdc_lsb=20e-12, fine_step=1e6))
    assert large["TDC quantisation"] == pytest.approx(2 * small["TDC quantisation"], rel=1e-9)
    assert large["DCO quantisation"] == pytest.approx(small["DCO quantisation"] / 2, rel=1e-9)


def test_edge_noise_of_one_step_over_root_12_matches_tdc_quantisation():
    sources = quiet(tdc_lsb=12e-12, edges={"refbuf": 12e-12 / math.sqrt(12)})
    figures = noise.jitter(nominal_loop(), sources)
    assert figures["refbuf thermal"] == pytest.approx(figures["TDC quantisation"], rel=1e-9)


def test_reference_in_band_is_multiplied_by_n():
    spectrum = noise.spectra(nominal_loop(), quiet(), [10e3])["reference"]
    expected = float(noise.reference_dbc(10e3)) + 20 * math.log10(18)
    assert float(noise.dbc(spectrum)[0]) == pytest.approx(expected, abs=0.2)


def test_reference_profile():
    assert float(noise.reference_dbc(1e3)) == pytest.approx(-120, abs=0.05)
    assert float(noise.reference_dbc(1e8)) == pytest.approx(-150, abs=0.05)


def test_dco_noise_passes_outside_the_loop_and_is_held_inside():
    a = 2 * 10 ** (-95 / 10) * 1e12
    frequency = np.array([10e3, 50e6])
    spectrum = noise.spectra(nominal_loop(), quiet(dco_thermal=a), frequency)["DCO thermal"]
    ratio = spectrum / (a / frequency ** 2)
    assert ratio[0] < 1e-6
    assert 0.8 < ratio[1] < 1.25


def test_total_adds_in_power():
    figures = noise.jitter(nominal_loop(), quiet(edges={"divider": 300e-15}))
    parts = [value for name, value in figures.items() if name != "total"]
    assert figures["total"] == pytest.approx(math.sqrt(sum(p * p for p in parts)))


def test_worst_setting_in_either_order():
    low = {"total": 1e-12}
    high = {"total": 2e-12}
    assert noise.worst({"a": low, "b": high})[0] == "b"
    assert noise.worst({"b": high, "a": low})[0] == "b"
    assert noise.worst({"a": high, "b": low})[0] == "a"


@pytest.mark.parametrize("change", [{"tdc_lsb": -1e-12}, {"fine_step": 0.0}, {"dco_thermal": math.nan},
                                    {"dco_flicker": "high"}, {"edges": {"divider": math.inf}}])
def test_garbled_sources_fail(change):
    with pytest.raises(noise.NoiseError):
        quiet(**change)


def test_offsets_past_half_the_reference_fail():
    with pytest.raises(noise.NoiseError):
        noise.spectra(nominal_loop(), quiet(), [1e6, 130e6])


def test_no_setting_fails():
    with pytest.raises(noise.NoiseError):
        noise.worst({})
