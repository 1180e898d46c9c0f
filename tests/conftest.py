import os


def command_environment(folder, root):
    """Files and variables that signoff gives a command bench, for a run in folder."""
    (folder / "header.spice").write_text("* corner\n")
    (folder / "cells.spice").write_text("* cells\n")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    return os.environ | {
        "PYTHONPATH": str(root), "SIGNOFF_DIR": str(folder), "OMP_NUM_THREADS": "1",
        "SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "cells.spice"),
    }
