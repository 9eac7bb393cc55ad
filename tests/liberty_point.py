# ------------------------------------------------------------------------------
# liberty_point.py    a Liberty table read between its grid points
# ------------------------------------------------------------------------------


def bracket(index, value):
    assert index[0] <= value <= index[-1]
    return max(place for place in range(len(index) - 1) if index[place] <= value)


def bilinear(table, slew, load):
    """the table's value at an input transition and a load, both within its grid"""
    slews, loads = (table.get_array(key)[0] for key in ("index_1", "index_2"))
    values = table.get_array("values")
    row, column = bracket(slews, slew), bracket(loads, load)
    across = (slew - slews[row]) / (slews[row + 1] - slews[row])
    along  = (load - loads[column]) / (loads[column + 1] - loads[column])
    return ((1 - across) * (1 - along) * values[row][column] + across * (1 - along) * values[row + 1][column] +
            (1 - across) * along * values[row][column + 1] + across * along * values[row + 1][column + 1])
