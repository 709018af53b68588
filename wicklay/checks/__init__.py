# ---------------------------------------------------------------------------
# __init__.py  checks package
# ---------------------------------------------------------------------------


def failed(check, name, faults, shown=4):
    """The FAIL line of a cell: its first faults, and whether there are more."""
    more = "; and more" if len(faults) > shown else ""
    return f"FAIL {check} {name}: " + "; ".join(faults[:shown]) + more
