"""RecolBoost measurements and post-processing"""

from .measure import MeasureError
from .wave import WaveError, read_wrdata

__all__ = ["MeasureError", "WaveError", "read_wrdata"]
