class MeasureError(Exception):
    """A figure cannot be measured from the run folder."""
