"""The corner table: process, supply and temperature of every corner we build."""

from dataclasses import dataclass

from .errors import ApcornerError

SLOW_SCALE = 0.9
FAST_SCALE = 1.1


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    voltage: float
    temperature: float

    @property
    def model(self):
        return f"7nm_{self.process.upper()}.pm"

    @property
    def conditions_name(self):
        volts = f"{self.voltage:.2f}".replace(".", "P")
        temp = f"{self.temperature:g}".replace("-", "M")
        return f"PVT_{volts}V_{temp}C_{self.process.upper()}"


def table(nom_voltage):
    slow = round(nom_voltage * SLOW_SCALE, 6)
    fast = round(nom_voltage * FAST_SCALE, 6)
    rows = (
        Corner("tt", "tt", nom_voltage, 25.0),
        Corner("wcs", "ss", slow, 125.0),
        Corner("wcs_cold", "ss", slow, -40.0),
        Corner("bcf", "ff", fast, -40.0),
        Corner("typ_hot", "tt", nom_voltage, 125.0),
        Corner("kit_ss", "ss", slow, 100.0),
        Corner("kit_ff", "ff", fast, 0.0),
    )
    return {corner.name: corner for corner in rows}


def get(name, nom_voltage):
    corners = table(nom_voltage)
    if name not in corners:
        raise ApcornerError(f"unknown corner {name!r}; corners are {', '.join(corners)}")
    return corners[name]
