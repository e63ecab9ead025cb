# Measurement errors


class MeasurementError(Exception):
    """An input that cannot be read, or a figure that cannot be decided."""
