class MeasureError(Exception):
    """An input that cannot be read, or a waveform without the event measured."""
