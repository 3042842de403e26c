"""The noise figure is only trusted if the kit's rppd makes thermal noise in .noise."""
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import kitspice  # noqa: E402

from gielink import spicedata  # noqa: E402

BOLTZMANN = 1.380649e-23


def test_rppd_noise_is_thermal(tmp_path):
    kitspice.run(ROOT / "benches/rppd_noise.sp", tmp_path, temp=27.0)
    data = spicedata.read(tmp_path / "rppd_noise.txt")
    density = float(data["onoise_spectrum"][0])
    # the 50 ohm termination's own 4kTR at 27 C, to 2 %
    expected = math.sqrt(4 * BOLTZMANN * 300.15 * 50.0)
    assert density == pytest.approx(expected, rel=0.02)
