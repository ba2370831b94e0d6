"""Tests of the layer table"""
import xml.etree.ElementTree as ElementTree

from astavi.layout import LAYERS, kit_folder


def kit_layers():
    """Layers of the kit's layer properties, as {lowercase name: (number, datatype)}"""
    path = kit_folder() / "tech" / "sg13g2.lyp"
    layers = {}
    for properties in ElementTree.parse(path).getroot().iter("properties"):
        name, source = properties.findtext("name"), properties.findtext("source")
        if name and source and "/" in source:
            number, datatype = source.split("@")[0].split("/")
            layers[name.lower()] = (int(number), int(datatype))
    print(f"{path}: {len(layers)} layers")
    return layers


def test_table_matches_the_kit():
    kit = kit_layers()
    for name, pair in LAYERS.items():
        kit_name = name if "." in name else f"{name}.drawing"
        print(f"{name}: {pair}, the kit's {kit_name} is {kit.get(kit_name)}")
        assert kit.get(kit_name) == pair, f"{name} is {pair} in LAYERS, {kit.get(kit_name)} in the kit"
