# ------------------------------------------------------------------
#  errors.py : the error that stops a build and names the cell
# ------------------------------------------------------------------


class CellError(Exception):
    """A request the library refuses: unknown function, drive, kit or size."""
