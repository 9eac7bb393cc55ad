# ------------------------------------------------------------------------------
# test_study_kit.py    Ocels cells against the kit's standard cells
# ------------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

from ocels.study import kit
from ocels.study.kit import KitError

ROOT = Path(__file__).resolve().parents[1]

FIRST  = [0.2, 0.4]
SECOND = [0.005, 0.025]
VALUES = [[10.0, 20.0], [30.0, 60.0]]

SMALL = """library (small) {{
  time_unit : "{time_unit}";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_2x2) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.2, 0.4");
    index_2 ("0.005, 0.025");
  }}
  power_lut_template (energy_2x2) {{
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.2, 0.4");
    index_2 ("0.005, 0.025");
  }}
  cell (INV_X1) {{
    area : 14.5152;
    cell_leakage_power : 0.5;
    pin (Y) {{
      direction : "output";
      timing () {{
        related_pin : "A";
        cell_rise (delay_2x2) {{ values ("0.010, 0.020", "0.030, 0.060"); }}
        cell_fall (delay_2x2) {{ values ("0.01, 0.01", "0.01, 0.01"); }}
        rise_transition (delay_2x2) {{ values ("0.02, 0.02", "0.02, 0.02"); }}
        fall_transition (delay_2x2) {{ values ("0.03, 0.03", "0.03, 0.03"); }}
      }}
      internal_power () {{
        related_pin : "A";
        rise_power (energy_2x2) {{ values ("0.001, 0.001", "0.001, 0.001"); }}
        fall_power (energy_2x2) {{ values ("0.002, 0.002", "0.002, 0.002"); }}
      }}
    }}
    pin (A) {{ direction : "input"; capacitance : 0.003; }}
  }}
}}
"""


def small(tmp_path, time_unit="1ns"):
    path = tmp_path / "small.lib"
    path.write_text(SMALL.format(time_unit=time_unit))
    return path


# ------------------------------------------------------------------------------
# interpolation
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("row, column", [(0, 0), (0, 1), (1, 0), (1, 1)])
def test_grid_point_returns_table_value(row, column):
    found = kit.interpolate(FIRST, SECOND, VALUES, FIRST[row], SECOND[column], "grid")
    assert found == VALUES[row][column]


def test_bilinear_between_points():
    # At 0.25 ns and 0.015 pF the weights are 0.25 along index_1 and 0.5 along index_2.
    assert kit.interpolate(FIRST, SECOND, VALUES, 0.25, 0.015, "middle") == pytest.approx(22.5)


def test_swapped_axes_change_the_answer():
    swapped = [list(column) for column in zip(*VALUES)]
    assert kit.interpolate(FIRST, SECOND, swapped, 0.25, 0.015, "swapped") == pytest.approx(25.0)


@pytest.mark.parametrize("transition, load, key", [
    (0.5,  0.015, "index_1"),
    (0.25, 0.001, "index_2"),
])
def test_point_outside_index_fails(transition, load, key):
    with pytest.raises(KitError, match=f"outside {key}"):
        kit.interpolate(FIRST, SECOND, VALUES, transition, load, "outside")


# ------------------------------------------------------------------------------
# Liberty
# ------------------------------------------------------------------------------
def test_liberty_rows_follow_index_1(tmp_path):
    found = kit.measure(kit.read_library(small(tmp_path)), "INV_X1", "small.lib")
    assert found == pytest.approx([14.5152, 3.0, 22.5, 10.0, 20.0, 30.0, 3.0, 0.5])


def test_missing_cell_fails(tmp_path, capsys):
    path = small(tmp_path)
    assert kit.main(["--ocels", str(path), "--kit", str(path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err == "error: small.lib: no cell sg13g2_inv_1\n"


def test_wrong_time_unit_fails(tmp_path):
    with pytest.raises(KitError, match="time_unit is 1ps, 1ns is needed"):
        kit.read_library(small(tmp_path, time_unit="1ps"))


# ------------------------------------------------------------------------------
# command
# ------------------------------------------------------------------------------
def test_command_on_committed_and_kit_libraries():
    run = subprocess.run([sys.executable, "-m", "ocels.study.kit"], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert len(lines) == 2 + len(kit.PAIRS)
    rows = [[text.strip() for text in line.strip("|").split("|")] for line in lines[2:]]
    assert [row[0] for row in rows] == [" / ".join(pair) for pair in kit.PAIRS]
    assert rows[0][1].split(" / ")[0] == "14.5152"
