"""Input file of a bench's post script"""

import os
from pathlib import Path


def input_path(argument, name, error):
    """The file given on the command line, or the one of that name in signoff's run folder; error is the
    exception class that the calling script reports."""
    if argument:
        return Path(argument)
    run_folder = os.environ.get("SIGNOFF_DIR")
    if not run_folder:
        raise error(f"no {name} given and SIGNOFF_DIR is not set")
    return Path(run_folder) / name
