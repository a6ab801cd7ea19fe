from dataclasses import dataclass

MODELS = {"n": "sg13_hv_nmos", "p": "sg13_hv_pmos"}
PCELLS = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    w: float
    l: float
    ng: int
    d: str
    g: str
    s: str
    b: str

    @property
    def shorted(self):
        return self.d == self.g == self.s


@dataclass(frozen=True)
class Capacitor:
    name: str
    model: str
    w: float
    l: float
    top: str
    bottom: str

    @property
    def shorted(self):
        return self.top == self.bottom


@dataclass(frozen=True)
class Resistor:
    name: str
    model: str
    w: float
    l: float
    plus: str
    minus: str
    bulk: str
    b: int = 0

    @property
    def shorted(self):
        return self.plus == self.minus


def merged(devices):
    """Parallel devices summed, shorted dummies dropped, as LVS compares them."""
    totals = {}
    for device in devices:
        if device.shorted:
            continue
        ends = tuple(sorted((device.d, device.s)))
        key = (device.model, round(device.l, 4), ends, device.g, device.b)
        w, ng = totals.get(key, (0.0, 0))
        totals[key] = (round(w + device.w, 4), ng + device.ng)
    return totals
