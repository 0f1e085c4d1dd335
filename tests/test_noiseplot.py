import dataclasses
import json

import pytest

from fundax import noiseplot
from model import noise, zdomain


def record(tmp_path, **change):
    kp, ki = zdomain.gains(17, 16, 1.0)
    content = {"label": "start-up", "loop": dataclasses.asdict(noise.Loop(kp, ki, 0.15, 18)),
               "sources": dataclasses.asdict(noise.Sources(1e3, 1e8, 8e-12, 2e6, {"refbuf": 1e-13}))}
    content.update(change)
    path = tmp_path / "jitter.json"
    path.write_text(json.dumps(content))
    return path


def test_plot_is_written(tmp_path):
    output = tmp_path / "noise.png"
    noiseplot.plot(record(tmp_path), output, "tt")
    assert output.stat().st_size > 10_000


def test_record_without_loop_fails(tmp_path):
    with pytest.raises(noise.NoiseError):
        noiseplot.load(record(tmp_path, loop={"kp": 0.1}))


def test_missing_record_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        noiseplot.load(tmp_path / "none.json")
