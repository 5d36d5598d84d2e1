import pytest

from hopvernier import area
from hopvernier.area import AreaError

SHOW = """\
 BSIM4v5: Berkeley Short Channel IGFET Model-4
     device m.x1.xa.msky1 m.x1.xb.msky1
      model x1.xa:pshort_ x1.xb:nshort_
          w               8.4e-07               4.2e-07
          l               1.5e-07                 6e-06
 BSIM4v5: Berkeley Short Channel IGFET Model-4
     device m.x1.xc.msky1
      model x1.xc:pshort_
          w                 6e-06
          l                 6e-06
"""


def test_parse_show_reads_every_device():
    devices = area.parse_show(SHOW)
    expected = [(0.84, 0.15), (0.42, 6.0), (6.0, 6.0)]
    assert len(devices) == 3
    for (width, length), (w, l) in zip(devices, expected):
        assert width == pytest.approx(w) and length == pytest.approx(l)


def test_parse_show_garbled_fails():
    with pytest.raises(AreaError, match="2 widths"):
        area.parse_show(SHOW.replace("          w                 6e-06\n", ""))
    with pytest.raises(AreaError):
        area.parse_show("nothing listed")


def test_generator_footprints():
    # the generator draws nfet w 6 l 6 as 6.58 by 6.88 um, and w 1 l 0.15 as 0.73 by 1.88 um
    assert area.mos_footprint(6, 6) == pytest.approx(6.58 * 6.88)
    assert area.mos_footprint(1, 0.15) == pytest.approx(0.73 * 1.88)
    assert area.resistor_footprint(1.41, 100) == pytest.approx(1.41 * 104.16)


def test_resistor_lines():
    text = ("xr1 a b vss sky130_fd_pr__res_high_po w=1.41 l=100 $ note\n"
            "xm1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15\n")
    assert area.resistors(text) == [(1.41, 100.0)]
    with pytest.raises(AreaError, match="without w and l"):
        area.resistors("xr1 a b vss sky130_fd_pr__res_high_po l=100\n")
