import re
from collections import Counter
from pathlib import Path

from rapid_reset.devices import Capacitor, Device, Resistor, merged

ROOT = Path(__file__).resolve().parent.parent


def subcircuit(name):
    """Ports of the cell's subcircuit in cells/NAME.spice, and each instance as (nodes and model, parameters)."""
    text = (ROOT / "cells" / f"{name}.spice").read_text()
    body = re.search(rf"^\.subckt {name} (.*?)^\.ends", text, re.M | re.S | re.I)
    assert body, f"no subcircuit {name}"
    lines = body.group(1).splitlines()
    instances = []
    for line in lines[1:]:
        if not line.strip() or line.startswith("*"):
            continue
        words = line.split()
        params = dict(word.split("=") for word in words if "=" in word)
        assert "m" not in params, f"{words[0]} carries m="
        instances.append(([word for word in words if "=" not in word], params))
    return lines[0].split(), instances


def um(value):
    return float(value.rstrip("u"))


def mos_devices(name, only=None):
    """MOS instances of the cell as devices, or those named in only."""
    _, instances = subcircuit(name)
    return [Device(words[0], words[5], um(params["w"]), um(params["l"]), int(params.get("ng", 1)), *words[1:5])
            for words, params in instances if only is None or words[0] in only]


def mos_comparable(devices):
    return sorted((d.model, d.w, d.l, d.ng, d.d, d.g, d.s, d.b) for d in devices if not d.shorted)


def cell_devices(name):
    """Every instance of the cell, as the generators list them."""
    _, instances = subcircuit(name)
    found = []
    for words, params in instances:
        instance, *nodes, model = words
        w, l = um(params["w"]), um(params["l"])
        if model == "cap_cmim":
            found.append(Capacitor(instance, model, w, l, *nodes))
        elif model == "rppd":
            found.append(Resistor(instance, model, w, l, *nodes, int(params.get("b", 0))))
        else:
            found.append(Device(instance, model, w, l, int(params.get("ng", 1)), *nodes))
    return found


def comparable(devices):
    """Parallel MOS merged, shorted dummies dropped, capacitors and resistors counted by size and nets."""
    mos = merged([device for device in devices if isinstance(device, Device)])
    caps = Counter((device.model, device.w, device.l, device.top, device.bottom)
                   for device in devices if isinstance(device, Capacitor) and not device.shorted)
    resistors = Counter((device.model, device.w, device.l, tuple(sorted((device.plus, device.minus))), device.bulk)
                        for device in devices if isinstance(device, Resistor) and not device.shorted)
    return mos, caps, resistors
