import os
import sys

from wrdata import InputError, read_columns

TRIALS = "offset_trials"


def read_trials(path):
    """Bitline split (BL minus BLB, volts) and the decision read from Q."""
    columns = read_columns(path, required=("split_v", "decision"), minimum_rows=1)
    trials = []
    for number, (split, decision) in enumerate(zip(columns["split_v"], columns["decision"]), start=2):
        if decision not in (0.0, 1.0):
            raise InputError(f"{path}: line {number} decision {decision} is neither 0 nor 1")
        trials.append((split, int(decision)))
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
