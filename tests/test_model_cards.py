import pytest

from picoz.model_cards import CardError, library, read_card
from picoz.model_fit import ModelParameters

PARAMETERS = ModelParameters(
    current_nominal=1.955e-6, tc1=4.9e-6, tc2=7.8e-7, tc3=-4.7e-9, supply_slope=1.1e-4, output_slope=6e-6,
    weight_base=0.8235, weight_bits=(0.0147, 0.0294, 0.0588, 0.1176, 0.2353), bias_current=5.4e-6, bias_tc=-4.6e-4,
    bias_tc2=1.8e-6, bias_supply_slope=0.098, bias_supply_tc=-2.6e-4, start_knee=0.99, start_width=0.24,
    bias_knee=0.98, bias_width=0.38, diode_current=3.2e-13, diode_emission=1.64,
)


def write(tmp_path, text):
    path = tmp_path / "model_card.spice"
    path.write_text(text)
    return path


def test_reads_the_bench_card(tmp_path):
    card = PARAMETERS.card("picoz_fit")
    assert read_card(write(tmp_path, "* fitted\n" + card + "\n")) == card


def test_library_sections():
    text = library({"tt": "CARD_TT", "ss_cold": "CARD_SS"}, "abc1234")
    assert "at abc1234; do not edit" in text
    assert "\n.lib tt\nCARD_TT\n.endl tt\n" in text
    assert text.index(".lib tt") < text.index(".lib ss_cold")


@pytest.mark.parametrize("text, message", [
    ("", "expected one line"),
    ("* only a comment\n", "expected one line"),
    (PARAMETERS.card("picoz_fit") + "\n" + PARAMETERS.card("picoz_fit") + "\n", "expected one line"),
    (PARAMETERS.card("other"), "expected one line"),
    (PARAMETERS.card("picoz_fit").replace("tc2=", "tc9="), "expected"),
    (PARAMETERS.card("picoz_fit").replace(" bias_tc=-0.00046", ""), "expected"),
    (PARAMETERS.card("picoz_fit").replace(" diode_emission=1.64", ""), "expected"),
    (PARAMETERS.card("picoz_fit").replace("diode_current=3.2e-13", "diode_current=3.2e-1e"), "not a number"),
    (PARAMETERS.card("picoz_fit").replace("tc1=4.9e-06", "tc1=4.9e-0x"), "not a number"),
])
def test_refuses_garbled_card(tmp_path, text, message):
    with pytest.raises(CardError, match=message):
        read_card(write(tmp_path, text))


def test_refuses_missing_card(tmp_path):
    with pytest.raises(CardError, match="no such file"):
        read_card(tmp_path / "absent.spice")
