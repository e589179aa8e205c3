"""RecolBoost measurement code: the wrdata reader, the measurements and the benches' post-processing.

    python3 -m recolboost.post {settle,ramp,power,offset} FILE
"""

from .measure import MeasureError
from .wave import WaveError, read_wrdata

__all__ = ["MeasureError", "WaveError", "read_wrdata"]
