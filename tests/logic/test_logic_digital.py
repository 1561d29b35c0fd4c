import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "scripts"))
import logic_digital as digital  # noqa: E402

# cut-down Liberty groups in the kit's own layout
A21OI = """
    pin (Y) {
      direction : "output";
      function : "!((A1*A2)+B1)";
      timing () {
        related_pin : "A1";
        cell_rise (T) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.101");
          values ( \\
            "0.030, 0.430", \\
            "0.050, 0.450" \\
          );
        }
        cell_fall (T) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.101");
          values ( \\
            "0.020, 0.220", \\
            "0.040, 0.240" \\
          );
        }
      }
    }
    pin (A1) { direction : "input"; capacitance : 0.002; }
    pin (A2) { direction : "input"; capacitance : 0.003; }
    pin (B1) { direction : "input"; capacitance : 0.004; }
"""

FLOP = """
    pin (Q) { direction : "output"; function : "IQ"; }
    pin (CLK) { direction : "input"; capacitance : 0.001; }
    pin (D) { direction : "input"; capacitance : 0.001; }
    pin (RESET_B) { direction : "input"; capacitance : 0.001; }
    ff (IQ,IQN) {
      clear : "!RESET_B";
      clocked_on : "CLK";
      next_state : "D";
    }
"""


def test_and_or_invert_table():
    # the first pin is the table's least significant bit
    assert digital.truth_table("!((A1*A2)+B1)", ["A1", "A2", "B1"]) == "11100000"


def test_complemented_input_order():
    assert digital.truth_table("!(!A_N*B)", ["A_N", "B"]) == "1101"
    assert digital.truth_table("!(!A_N*B)", ["B", "A_N"]) == "1011"


def test_precedence():
    # ! binds before ^, ^ before *, * before +
    assert digital.truth_table("!A^B", ["A", "B"]) == "1001"
    assert digital.truth_table("A+B*C", ["A", "B", "C"]) == "01010111"


@pytest.mark.parametrize("function", ["A*", "(A+B", "A&B", "A+C"])
def test_garbled_function_fails(function):
    with pytest.raises(digital.DigitalError):
        digital.truth_table(function, ["A", "B"])


def test_cell_drive_and_loads():
    cell = digital.Cell("sg13g2_a21oi_1", A21OI)
    assert cell.inputs == {"A1": 0.002, "A2": 0.003, "B1": 0.004}
    assert cell.delay == pytest.approx(0.025)
    # slopes 4 and 2 ns/pF, mean 3, over ln 2
    assert cell.resistance_kohm == pytest.approx(3 / 0.693147, rel=1e-4)


def test_flop_reads_clear():
    cell = digital.Cell("sg13g2_dfrbpq_1", FLOP)
    assert cell.flop == {"clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B", "preset": None}


def test_missing_cell_fails():
    with pytest.raises(digital.DigitalError):
        digital.read_cells("library (x) { cell (sg13g2_inv_1) { } }", ["sg13g2_nand2_1"])


def test_input_without_capacitance_fails():
    with pytest.raises(digital.DigitalError):
        digital.Cell("bad", 'pin (A) { direction : "input"; }')


def test_unbalanced_group_fails():
    with pytest.raises(digital.DigitalError):
        digital.Cell("bad", 'pin (A) { direction : "input"; capacitance : 0.001;')
