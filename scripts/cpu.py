"""CPU time of the tools that a command bench ran, which scripts/runtimes.py tables."""
import resource


def print_child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
