# emelna RF reader

from .errors import RfReadError
from .noise import NoisePoint, noise_figure, read_noise
from .touchstone import (
    band_worst_db,
    delta_max,
    input_reflection_open,
    k_min,
    read_touchstone,
    s_figures,
)

__all__ = [
    "NoisePoint",
    "RfReadError",
    "band_worst_db",
    "delta_max",
    "input_reflection_open",
    "k_min",
    "noise_figure",
    "read_noise",
    "read_touchstone",
    "s_figures",
]
