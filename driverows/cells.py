"""Cell bodies shared by more than one generator (fill of any width)."""


def fill(row, name, sites):
    """Rails, nwell and hvi only: keeps wells and rails continuous across a gap."""
    return row.new_cell(name, sites)
