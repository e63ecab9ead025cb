# bit180 measurements

from .errors import MeasurementError

__all__ = ["MeasurementError"]
