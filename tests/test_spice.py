"""Log reading of the command benches"""

import pytest

from rumtrim import spice
from rumtrim.spice import SimulationError

LOG = """
Circuit: rumtrimref trim search
vref_final          =  5.822464e-01 from=  1.250000e-04 to=  1.350000e-04
vref_peak           =  6.1e-01 at=  2.0e-05
code4_level         =  1.200000e+00
Note: Simulation executed from .control section
"""


def test_figures_read_meas_lines():
    values = spice.figures(LOG, ("vref_final", "vref_peak", "code4_level"))
    assert values == {"vref_final": pytest.approx(0.5822464), "vref_peak": pytest.approx(0.61),
                      "code4_level": pytest.approx(1.2)}


def test_figures_refuse_missing_and_repeated_names():
    with pytest.raises(SimulationError):
        spice.figures(LOG, ("vref_final", "vref_pretrim"))
    with pytest.raises(SimulationError):
        spice.figures(LOG + "code4_level = 0\n", ("code4_level",))


def test_figures_refuse_garbled_value():
    with pytest.raises(SimulationError):
        spice.figures("vref_final = 5.8e-01x\n", ("vref_final",))


def test_read_table_refuses_garbled_row(tmp_path):
    path = tmp_path / "sweep.dat"
    path.write_text(" 1.0 0.5\n 2.0 nan?\n")
    with pytest.raises(SimulationError):
        spice.read_table(path, 1)


def test_read_table_refuses_missing_file(tmp_path):
    with pytest.raises(SimulationError):
        spice.read_table(tmp_path / "absent.dat", 1)


def test_error_lines_are_caught():
    assert spice.ERROR_LINE.search("doAnalyses: TRAN:  Timestep too small")
    assert spice.ERROR_LINE.search(" meas tran vref failed!")
    assert not spice.ERROR_LINE.search("Note: Simulation executed from .control section")


def test_read_columns_of_a_complex_vector(tmp_path):
    path = tmp_path / "transfer.dat"
    path.write_text(" 1.0e+01  2.0e-03  -1.0e-04\n 1.0e+02  1.5e-03  -2.0e-04\n")
    frequency, real, imaginary = spice.read_columns(path, 3)
    assert frequency == [10.0, 100.0]
    assert real == [2.0e-3, 1.5e-3]
    assert imaginary == [-1.0e-4, -2.0e-4]


def test_read_table_gives_rows_of_pairs(tmp_path):
    path = tmp_path / "pairs.dat"
    path.write_text(" 0 0.5 0 1.2\n 1e-06 0.51 1e-06 1.1\n")
    assert spice.read_table(path, 2) == [[0.0, 0.5, 0.0, 1.2], [1e-6, 0.51, 1e-6, 1.1]]
    with pytest.raises(spice.SimulationError):
        spice.read_table(path, 1)
