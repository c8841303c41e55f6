import math
import os
import sys

TRIALS = "offset_trials"


class InputError(Exception):
    pass


def read_trials(path):
    """Bitline split (BL minus BLB, volts) and the decision read from Q."""
    if not os.path.isfile(path):
        raise InputError(f"{path}: missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise InputError(f"{path}: empty")
    if lines[0] != ["split_v", "decision"]:
        raise InputError(f"{path}: header {lines[0]}, expected split_v and decision")
    trials = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != 2:
            raise InputError(f"{path}: line {number} has {len(fields)} fields")
        try:
            split, decision = float(fields[0]), float(fields[1])
        except ValueError:
            raise InputError(f"{path}: line {number} is not numbers: {' '.join(fields)}") from None
        if not math.isfinite(split):
            raise InputError(f"{path}: line {number} split is not finite")
        if decision not in (0.0, 1.0):
            raise InputError(f"{path}: line {number} decision {fields[1]} is neither 0 nor 1")
        trials.append((split, int(decision)))
    if not trials:
        raise InputError(f"{path}: no trials")
    return trials


def switching_point(trials):
    """Midpoint between the highest split read as 0 and the lowest read as 1."""
    zeros = [split for split, decision in trials if decision == 0]
    ones = [split for split, decision in trials if decision == 1]
    if not zeros or not ones:
        raise InputError("every trial gave the same decision, so the switching point is outside the range")
    highest_zero, lowest_one = max(zeros), min(ones)
    if highest_zero >= lowest_one:
        raise InputError(
            f"decisions are not monotonic in the split: 0 at {highest_zero * 1e3:.3f} mV, 1 at {lowest_one * 1e3:.3f} mV"
        )
    return 0.5 * (highest_zero + lowest_one)


def main():
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        offset = switching_point(read_trials(os.path.join(directory, TRIALS)))
    except InputError as error:
        print(error, file=sys.stderr)
        return 1
    print(f"offset_mv = {offset * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
