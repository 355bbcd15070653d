import math

import pytest

from hoybq import design, netlist
from test_layout import ROOT, klayout


def drawn(pcell, width, length):
    """[(area um2, perimeter um)] of the diffusion pieces that the kit's PCell draws."""
    result = klayout(ROOT / "tests" / "drawn_diffusion.py", {"pcell": pcell, "w": f"{width:g}u", "l": f"{length:g}u"})
    assert result.returncode == 0 and result.stderr == "", result.stderr
    return [tuple(float(field) for field in line.split()) for line in result.stdout.splitlines()]


# switch sizes of the chain decks: the 1 um floor, a wider NMOS and the PMOS of a transmission gate
@pytest.mark.parametrize("kind, width, length", [("nmos", 1.0, 0.45), ("nmos", 4.37, 0.45), ("pmos", 2.0, 0.4),
                                                 ("pmos", 8.74, 0.4), ("nmos", 0.3, 1.0)])
def test_drain_and_source_are_the_pcells_own(kind, width, length):
    pieces = drawn(design.PCELLS[kind], width, length)
    area, perimeter = netlist.diffusion(kind, width * 1e-6)
    assert len(pieces) == 2
    for piece in pieces:
        assert piece == pytest.approx((area * 1e12, perimeter * 1e6), rel=1e-6)


def test_diffusion_reaches_0_34_um_from_the_gate():
    area, perimeter = netlist.diffusion("nmos", 1e-6)
    assert area == pytest.approx(0.34e-12)
    assert perimeter == pytest.approx(2.68e-6)


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_width_below_the_kit_minimum_is_refused(kind):
    least = design.kit_minimum(f"{design.PCELLS[kind]}_minW") * 1e-6
    assert netlist.diffusion(kind, least)[0] == pytest.approx(least * netlist.DIFFUSION_LENGTH)
    with pytest.raises(design.DesignError, match=rf"{kind} of w=0\.29u is narrower than \w+_minW 0\.3u"):
        netlist.diffusion(kind, least - 0.01e-6)


@pytest.mark.parametrize("kind, width, problem", [
    ("nfet", 1e-6, r"no hv MOS of type 'nfet'"),
    ("nmos", math.nan, r"finite number of metres, not nan"),
    ("pmos", "1u", r"finite number of metres, not '1u'"),
    ("nmos", None, r"finite number of metres, not None"),
])
def test_garbled_device_is_refused(kind, width, problem):
    with pytest.raises(design.DesignError, match=problem):
        netlist.diffusion(kind, width)
