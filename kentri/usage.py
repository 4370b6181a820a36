"""CPU time that the benches print."""

import resource


def cpu_minutes():
    """This process and every child it waited for (simulators, flows, make)."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total / 60
