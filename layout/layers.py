"""SG13G2 layer numbers, read from the kit's KLayout layer properties so that no script keeps its own map."""

import os
import xml.etree.ElementTree as ElementTree
from pathlib import Path

KIT_LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


class LayerMapError(Exception):
    """The kit's layer properties cannot be read, or lack a layer."""


def kit_layers(path=KIT_LAYERS):
    """Every named layer of the kit's layer properties, as {name: (layer, datatype)}."""
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise LayerMapError(f"cannot read the kit's layer properties {path}: {error}") from None
    found = {}
    for properties in root.iter("properties"):
        name, source = properties.findtext("name"), properties.findtext("source")
        if name and source:
            layer, datatype = source.split("@")[0].split("/")
            found[name] = (int(layer), int(datatype))
    return found


def numbers(*names, path=KIT_LAYERS):
    """(layer, datatype) for each name: a bare name is its drawing layer, Metal1.pin names a purpose."""
    kit = kit_layers(path)
    chosen = {}
    for name in names:
        purpose = name if "." in name else name + ".drawing"
        if purpose not in kit:
            raise LayerMapError(f"the kit's layer properties {path} have no layer {purpose}")
        chosen[name] = kit[purpose]
    return chosen
