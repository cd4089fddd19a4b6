# ==============================================================================
# __init__.py   measurement library for the benches
# ==============================================================================

from .loop import middlebrook, phase_margin
from .noise import combined_uvrms, integrated_rms, sampled_ktc
from .pick import worst
from .raw import Plot, RawFileError, find_plot, read_raw
from .settle import settle_error, time_constant
from .spectrum import falling_edges, held_samples, hold_edges, tone_amplitude, tone_metrics
