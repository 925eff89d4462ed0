# ------------------------------------------------------------------------
# command.py
# Run settings of the command benches
# ------------------------------------------------------------------------

import os


def environment(name: str, error: type[Exception]) -> str:
    """A setting that signoff gives a command bench; raises `error` if unset."""
    value = os.environ.get(name)
    if not value:
        raise error(f"{name} is not set; run this through signoff")
    return value
