import os
import sys

import numpy

from wrdata import InputError, read_columns

# Sign convention: the deck writes the loop gain T as the negated return ratio,
# so T is positive and real at low frequency when the loop feeds back negatively.
# The phase margin is then 180 deg plus the phase of T at the unity crossing.

MINIMUM_POINTS = 20
CELL_SPLIT_MINIMUM_V = 0.5
AGREEMENT_MV = 0.2  # Newton against the settled operating point


class MeasurementError(Exception):
    pass


def read_table(path, required):
    try:
        columns = read_columns(path, required, minimum_rows=1)
    except InputError as error:
        raise MeasurementError(str(error)) from None
    return {name: numpy.array(values) for name, values in columns.items()}


def phase_margin(frequency, gain):
    if len(frequency) < MINIMUM_POINTS:
        raise MeasurementError(f"only {len(frequency)} frequency points")
    if numpy.any(frequency <= 0) or numpy.any(numpy.diff(frequency) <= 0):
        raise MeasurementError("frequencies not positive and increasing")
    magnitude = numpy.abs(gain)
    if numpy.any(magnitude == 0):
        raise MeasurementError("zero loop gain")

    # Unwrapped from the lowest frequency, so a phase past -180 deg stays negative
    phase = numpy.degrees(numpy.unwrap(numpy.angle(gain)))

    if magnitude[0] <= 1:
        raise MeasurementError(f"low-frequency loop gain {magnitude[0]:.3g} is not above one")

    # A loop that feeds back positively starts near 180 deg. Its phase is taken from -180 deg
    # instead, so that its margin reads negative rather than as a healthy 180 deg or more.
    positive = abs(phase[0]) >= 90
    if positive:
        phase = phase - 360 * numpy.ceil((phase[0] + 90) / 360)

    below = numpy.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise MeasurementError("loop gain never crosses unity")
    index = below[0]

    # Log-linear interpolation between the points around the first crossing
    log_frequency = numpy.log10(frequency[index - 1:index + 1])
    log_magnitude = numpy.log10(magnitude[index - 1:index + 1])
    fraction = log_magnitude[0] / (log_magnitude[0] - log_magnitude[1])
    crossing_phase = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
    crossing_frequency = 10 ** (log_frequency[0] + fraction * (log_frequency[1] - log_frequency[0]))
    return 180 + crossing_phase, crossing_frequency, positive


def cell_splits(point):
    splits = [values[0] for name, values in point.items() if name.startswith("split_")]
    if not splits:
        raise MeasurementError("no cell states in the operating point")
    if min(splits) < CELL_SPLIT_MINIMUM_V:
        raise MeasurementError(f"array cells near their midpoint ({min(splits):.3f} V split)")


def main():
    directory = os.environ.get("SIGNOFF_DIR", ".")
    try:
        settled = read_table(os.path.join(directory, "operating_point"), ["drop_mv", "mismatch_sample"])
        sample = settled["mismatch_sample"][0]
        if sample not in (0, 1):
            raise MeasurementError(f"mismatch_sample is {sample:g}, not 0 or 1")
        if not sample:
            newton = read_table(os.path.join(directory, "newton_point"), ["drop_mv"])
            cell_splits(newton)
            loop = read_table(os.path.join(directory, "loop_gain"), ["frequency", "loop_re", "loop_im"])
            margin, crossing, positive = phase_margin(loop["frequency"], loop["loop_re"] + 1j * loop["loop_im"])
        if sample or not positive:
            cell_splits(settled)
        if not sample and not positive:
            apart = abs(newton["drop_mv"][0] - settled["drop_mv"][0])
            if apart > AGREEMENT_MV:
                raise MeasurementError(f"the loop gain's operating point is {apart:.2f} mV from the settled one")
    except MeasurementError as error:
        print(f"loop.py: {error}", file=sys.stderr)
        return 1

    # A mismatch sample skips the loop gain. Its operating point ends a transient, which cannot
    # rest at the balanced point of a loop that feeds back positively.
    if sample:
        print(f"drop_mv = {settled['drop_mv'][0]:.2f}")
        return 0

    print(f"pm_deg = {margin:.2f}")
    print(f"crossing_mhz = {crossing / 1e6:.4g}")
    # Only a run whose loop has the right sign vouches for its operating point
    if positive:
        print("loop.py: positive feedback, so the operating point's drop is not given", file=sys.stderr)
    else:
        print(f"drop_mv = {settled['drop_mv'][0]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
