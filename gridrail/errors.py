# ------------------------------------------------------------------
# errors.py : the one error gridrail raises
# ------------------------------------------------------------------


class GridrailError(Exception):
    """A failure that stops gridrail; the message names the input at fault."""
