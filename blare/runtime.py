# ---------------------------------------------------------------------------
# runtime.py   CPU time of a bench and its simulations
# ---------------------------------------------------------------------------
import resource


def cpu_seconds():
    """User and system time of this process and of every child it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
