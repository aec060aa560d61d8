import pytest

import layers


def test_known_layers_of_the_kit():
    found = layers.numbers("Activ", "Metal1", "Metal2.pin", "nSD.block", "TopMetal2")
    assert found == {"Activ": (1, 0), "Metal1": (8, 0), "Metal2.pin": (10, 2), "nSD.block": (7, 21),
                     "TopMetal2": (134, 0)}


def test_a_layer_the_kit_lacks_is_an_error():
    with pytest.raises(layers.LayerMapError, match="no layer Metal9.drawing"):
        layers.numbers("Metal1", "Metal9")


def test_a_missing_layer_file_is_an_error(tmp_path):
    with pytest.raises(layers.LayerMapError, match="cannot read"):
        layers.numbers("Metal1", path=tmp_path / "missing.lyp")


def test_a_garbled_layer_file_is_an_error(tmp_path):
    path = tmp_path / "garbled.lyp"
    path.write_text("<layer-properties><properties><name>Metal1.drawing")
    with pytest.raises(layers.LayerMapError, match="cannot read"):
        layers.numbers("Metal1", path=path)
