"""Proportional gain of a loop run, fitted from its own per-cycle phase errors and codes."""

from typing import NamedTuple

import numpy as np

MINIMUM_CYCLES = 8


class AlphaFit(NamedTuple):
    alpha: float
    code_gain: float
    offset: float
    residual: float
    cycles: int


def _sequence(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric") from error
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not finite")
    return array


def fit_alpha(errors, codes, step_cycle, step, limit=0.25, previous=None):
    """Least-squares fit of e[n+1] = (1 - alpha) e[n] + b code[n] + c over a run's cycles.

    errors[n] is the divider-minus-reference error at reference edge n and codes[n] the DAC code from
    the falling edge after it. The reference moves later by step from edge step_cycle on, so the error
    at that edge is taken with step added back. The codes may be constant, and b is then 0.

    With previous, the code in force before edge 0, code[n] is the mean of codes[n - 1] and codes[n],
    because the ring runs on each for half of the period from edge n to edge n + 1.

    The fit fails when it leaves an rms residual above limit times the step, or gives an alpha outside
    0 to 2, since neither is a first-order loop.
    """
    errors = _sequence(errors, "errors")
    codes = _sequence(codes, "codes")
    step = float(step)
    if errors.size != codes.size:
        raise ValueError(f"{errors.size} errors and {codes.size} codes")
    if errors.size - 1 < MINIMUM_CYCLES:
        raise ValueError(f"{errors.size - 1} cycle pairs, {MINIMUM_CYCLES} needed")
    if not (isinstance(step_cycle, (int, np.integer)) and 0 < step_cycle < errors.size - 2):
        raise ValueError(f"step cycle {step_cycle} does not leave cycles before and after it")
    if step == 0 or not np.isfinite(step):
        raise ValueError("step must be finite and not zero")

    if previous is not None:
        codes = (np.concatenate(([float(previous)], codes[:-1])) + codes) / 2
    following = errors[1:].copy()
    following[step_cycle - 1] += step
    columns = [errors[:-1], np.ones(errors.size - 1)]
    varying = np.ptp(codes[:-1]) > 0
    if varying:
        columns.insert(1, codes[:-1])
    matrix = np.column_stack(columns)
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise ValueError("the errors and codes do not vary enough to separate the fit's terms")
    solution, *_ = np.linalg.lstsq(matrix, following, rcond=None)
    residual = float(np.sqrt(np.mean((matrix @ solution - following) ** 2)))

    alpha = 1.0 - float(solution[0])
    code_gain = float(solution[1]) if varying else 0.0
    offset = float(solution[-1])
    if not 0 < alpha < 2:
        raise ValueError(f"the fitted alpha is {alpha:.3f}, outside 0 to 2")
    if residual > limit * abs(step):
        raise ValueError(f"the fit leaves {residual:.3g} rms against a step of {abs(step):.3g}")
    return AlphaFit(alpha, code_gain, offset, residual, errors.size - 1)
