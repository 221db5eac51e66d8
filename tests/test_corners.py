import pytest

from apcorner import corners
from apcorner.errors import ApcornerError


@pytest.mark.parametrize("name, process, voltage, temperature", [
    ("tt", "tt", 0.7, 25.0),
    ("wcs", "ss", 0.63, 125.0),
    ("wcs_cold", "ss", 0.63, -40.0),
    ("bcf", "ff", 0.77, -40.0),
    ("typ_hot", "tt", 0.7, 125.0),
])
def test_corner_table(name, process, voltage, temperature):
    corner = corners.get(name, 0.7)
    assert (corner.name, corner.process, corner.temperature) == (name, process, temperature)
    assert corner.voltage == pytest.approx(voltage, abs=1e-9)
    assert corner.model == f"7nm_{process.upper()}.pm"


def test_unknown_corner_fails():
    with pytest.raises(ApcornerError, match="unknown corner"):
        corners.get("wcs_hot", 0.7)
