import json
import math
import os
import shutil
import sys
import tempfile
import xml.etree.ElementTree as ElementTree
from functools import cache
from pathlib import Path

import klayout.db as db

KIT = "ihp-sg13g2"
LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"
DBU = 0.001
GRID = 5


class KitError(RuntimeError):
    pass


def klayout_dir(kit=KIT):
    if kit != KIT:
        raise KitError(f"unknown kit '{kit}': rapid_reset draws for {KIT} only")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError(f"PDK_ROOT is not set; it must name the folder that holds {KIT}")
    path = Path(root) / kit / "libs.tech" / "klayout"
    if not path.is_dir():
        raise KitError(f"kit {kit} is missing: {path} does not exist")
    return path


@cache
def library(kit=KIT):
    path = klayout_dir(kit)
    python = path / "python"
    for folder in (python, python / "pycell4klayout-api" / "source" / "python"):
        if str(folder) not in sys.path:
            sys.path.insert(0, str(folder))

    # the kit writes and deletes preprocessed modules under one fixed name in the temp
    # folder, so two processes loading it at once break each other; give it a folder per process
    shared, tempfile.tempdir = tempfile.tempdir, tempfile.mkdtemp(prefix="rapid_reset-kit-")
    try:
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    except ImportError as error:
        raise KitError(f"PCell library {LIBRARY} is missing: cannot import sg13g2_pycell_lib from {python} ({error})")
    finally:
        shutil.rmtree(tempfile.tempdir, ignore_errors=True)
        tempfile.tempdir = shared
    lib = db.Library.library_by_name(LIBRARY)
    if lib is None:
        raise KitError(f"PCell library {LIBRARY} is not registered after importing sg13g2_pycell_lib from {python}")
    return lib


@cache
def layer_table(kit=KIT):
    path = klayout_dir(kit) / "tech" / f"{TECHNOLOGY}.lyp"
    if not path.is_file():
        raise KitError(f"layer properties {path} are missing")
    table = {}
    for properties in ElementTree.parse(path).getroot().iter("properties"):
        name = properties.findtext("name")
        source = properties.findtext("source")
        if not name or not source or "/" not in source:
            continue
        number, datatype = source.split("@")[0].split("/")
        table[name] = (int(number), int(datatype))
    return table


@cache
def rules(kit=KIT):
    path = klayout_dir(kit) / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"
    if not path.is_file():
        raise KitError(f"technology parameters {path} are missing")
    return json.loads(path.read_text())["techParams"]


@cache
def drc_rules(kit=KIT):
    """Rule values of the kit's DRC deck, merged as the deck merges them."""
    folder = klayout_dir(kit)
    values = {}
    # the deck merges its defaults over the PCell library's values, so the defaults win
    for path in (folder / "python" / "sg13g2_pycell_lib" / f"{TECHNOLOGY}_tech_mod.json",
                 folder / "tech" / "drc" / "rule_decks" / f"{TECHNOLOGY}_tech_default.json"):
        if not path.is_file():
            raise KitError(f"DRC rule values {path} are missing")
        try:
            values.update(json.loads(path.read_text())["drc_rules"])
        except (ValueError, KeyError, TypeError) as error:
            raise KitError(f"DRC rule values {path} cannot be read ({error})")
    return values


def drc_rule(name, kit=KIT):
    """A value of the kit's DRC deck, such as LU_a (um) or Mim_gR (um2)."""
    value = drc_rules(kit).get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise KitError(f"rule {name} is not in the {kit} DRC rule values")
    return float(value)


def rule(name, kit=KIT):
    value = rules(kit).get(name)
    if not isinstance(value, (int, float)):
        raise KitError(f"rule {name} is not in the {kit} technology parameters")
    return float(value)


def dbu(microns):
    """Micrometres to database units, rounded up to the 5 nm grid."""
    return GRID * math.ceil(microns / (GRID * DBU) - 1e-6)


def microns(value):
    return f"{value / 1000:g}u" if isinstance(value, int) else f"{value:g}u"


def new_layout():
    library()
    layout = db.Layout()
    layout.dbu = DBU
    layout.technology_name = TECHNOLOGY
    return layout


def layer(layout, name):
    if name not in layer_table():
        raise KitError(f"layer {name} is not in the {KIT} layer table")
    return layout.layer(*layer_table()[name])


def pcell(layout, name, **params):
    lib = library()
    if lib.layout().pcell_declaration(name) is None:
        raise KitError(f"PCell {name} is not in {LIBRARY}")
    return layout.create_cell(name, LIBRARY, {key: str(value) for key, value in params.items()})


def length(name, kit=KIT):
    """A size parameter of the technology, such as nmosHV_minL, in um."""
    value = rules(kit).get(name)
    scale = {"n": 1e-3, "u": 1.0, "m": 1e3}
    if not isinstance(value, str) or not value or value[-1] not in scale:
        raise KitError(f"size {name} is not in the {kit} technology parameters")
    return float(value[:-1]) * scale[value[-1]]
