"""Layer numbers and rule values of the kit, read by name."""

import json
import os
import re
import xml.etree.ElementTree as ElementTree
from functools import lru_cache
from pathlib import Path

KIT = "ihp-sg13g2"


class KitError(RuntimeError):
    pass


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / KIT
    if not path.is_dir():
        raise KitError(f"kit {KIT} not found under PDK_ROOT ({root})")
    return path


def kit_file(*parts):
    path = kit_root().joinpath(*parts)
    if not path.exists():
        raise KitError(f"kit file missing: {path}")
    return path


def layer_properties_file():
    return kit_file("libs.tech", "klayout", "tech", "sg13g2.lyp")


def rule_table_file():
    return kit_file("libs.tech", "klayout", "python", "sg13g2_pycell_lib", "sg13g2_tech.json")


def stdcell_gds():
    return kit_file("libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")


def stdcell_lef():
    return kit_file("libs.ref", "sg13g2_stdcell", "lef", "sg13g2_stdcell.lef")


@lru_cache(maxsize=None)
def layer_map():
    """Kit layer name ('Metal1.pin') to (layer, datatype), from KLayout's layer properties."""
    tree = ElementTree.parse(layer_properties_file())
    layers = {}
    for properties in tree.iter("properties"):
        name = properties.findtext("name")
        source = properties.findtext("source")
        if not name or not source:
            continue
        match = re.fullmatch(r"\s*(\d+)/(\d+)(@\d+)?\s*", source)
        if match:
            layers.setdefault(name.strip(), (int(match.group(1)), int(match.group(2))))
    if not layers:
        raise KitError(f"no layers read from {layer_properties_file()}")
    return layers


def layer(name):
    """(layer, datatype) of a kit layer; a bare name means its drawing purpose."""
    key = name if "." in name else name + ".drawing"
    try:
        return layer_map()[key]
    except KeyError:
        raise KitError(f"layer {key} is not in the kit's layer map") from None


@lru_cache(maxsize=None)
def rule_table():
    with open(rule_table_file()) as handle:
        return json.load(handle)["techParams"]


def rule(name):
    """A rule value in um by the layout rules' name, 'Gat.c' or 'Gat_c'."""
    key = name.replace(".", "_")
    try:
        value = rule_table()[key]
    except KeyError:
        raise KitError(f"rule {name} is not in the kit's rule table") from None
    if not isinstance(value, (int, float)):
        raise KitError(f"rule {name} has no numeric value ({value!r})")
    return float(value)
