"""Agreement of the model with a transistor run on the response to a phase step."""

import numpy as np


def model_error_pct(model_offsets_s, transistor_offsets_s):
    """Largest cycle-by-cycle difference of the two phase-error runs, in percent of the start error.

    The start error is the magnitude of the first transistor offset. Both runs
    hold one offset a reference cycle and must have the same length.
    """
    model = np.asarray(model_offsets_s, dtype=float)
    transistor = np.asarray(transistor_offsets_s, dtype=float)
    if model.ndim != 1 or transistor.ndim != 1:
        raise ValueError("offsets must be one value a reference cycle")
    if len(model) != len(transistor):
        raise ValueError(f"model has {len(model)} cycles, transistor run {len(transistor)}")
    if len(model) == 0:
        raise ValueError("no offsets to compare")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistor))):
        raise ValueError("offsets must be finite")
    start = abs(transistor[0])
    if start == 0:
        raise ValueError("the transistor run starts with no phase error")
    return float(np.max(np.abs(model - transistor)) / start * 100)
