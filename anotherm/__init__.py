from .measure import MeasureError
from .trim import TrimError
from .waveform import WaveformError, read_raw

__all__ = ["MeasureError", "TrimError", "WaveformError", "read_raw"]
