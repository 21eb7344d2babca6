import pytest

from fogquadsdm import runcost
from fogquadsdm.spectrum import RecordError

LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Total iterations = 999
Transient timepoints = 11
Transient analysis time = 0.5
Total iterations = 217600
Transient timepoints = 45696
Transient analysis time = 1520.25
"""

LISTING = """   517 : n.xdut.xbias.xinverterp.nsg13_lv_pmos xdut.xbias.enable_bar en vdd vdd xdut.xbias.xinverterp:sg13g2_lv_pmos_psp w=1e-06
   390 : n.xdut.xbias.xinvertern.nsg13_lv_nmos xdut.xbias.enable_bar en 0 0 xdut.xbias.xinvertern:sg13g2_lv_nmos_psp w=5e-07
   391 : .model xdut.xbias.xinvertern:sg13g2_lv_nmos_psp psp103va type=+1
   392 : r.xdut.xbias.xcoreresistor.rsil a b 11.4k
   393 : n.xdut.xclock.xdrv1n.nsg13_lv_nmos p1 pre 0 0 xdut.xclock.xdrv1n:sg13g2_lv_nmos_psp w=1.2e-05
"""


def test_last_transient_counts_are_taken():
    figures = runcost.rusage_figures(LOG)
    assert figures == {"newton_iterations": 217600, "time_points": 45696, "transient_cpu_s": 1520.25}


def test_per_clock_divides_by_clocks():
    figures = runcost.per_clock({"newton_iterations": 217600, "time_points": 45696}, 272)
    assert figures["iterations_per_clock"] == pytest.approx(800)
    assert figures["points_per_clock"] == pytest.approx(168)


def test_missing_iteration_line_fails():
    with pytest.raises(RecordError):
        runcost.rusage_figures("Transient timepoints = 11\nTransient analysis time = 0.5\n")


def test_garbled_iteration_line_fails():
    with pytest.raises(RecordError):
        runcost.rusage_figures("Total iterations = many\nTransient timepoints = 11\nTransient analysis time = 0.5\n")


def test_mosfets_are_counted_and_models_and_resistors_are_not():
    assert runcost.count_mosfets(LISTING) == 3


def test_listing_without_mosfets_fails():
    with pytest.raises(RecordError):
        runcost.count_mosfets("   392 : r.xdut.xbias.xcoreresistor.rsil a b 11.4k\n")


def test_no_clocks_fails():
    with pytest.raises(RecordError):
        runcost.per_clock({"newton_iterations": 1, "time_points": 1}, 0)
