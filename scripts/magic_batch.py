#!/usr/bin/env python3
# =============================================================================
# magic_batch.py  One Magic Tcl script run in batch
# =============================================================================
"""Runs a Magic Tcl script in batch with the kit's startup file, as the
project's own layout checks do, and fails loudly where Magic cannot."""

import os
import subprocess


def run(rcfile, script, folder, environment, log_name, error, magic="magic", timeout=300):
    """What Magic printed for `script`, run in `folder` with `environment`.

    The output is kept in `log_name` in that folder. A missing Magic, a run
    past `timeout` seconds or a non-zero exit raises `error`.
    """
    command = [magic, "-dnull", "-noconsole", "-rcfile", os.path.abspath(rcfile), os.path.abspath(script)]
    try:
        result = subprocess.run(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                timeout=timeout)
    except FileNotFoundError:
        raise error(f"no {magic} to run") from None
    except subprocess.TimeoutExpired:
        raise error(f"Magic ran past {timeout} s") from None
    with open(os.path.join(folder, log_name), "w") as handle:
        handle.write(result.stdout)
    if result.returncode != 0:
        raise error(f"Magic exited with status {result.returncode}")
    return result.stdout
