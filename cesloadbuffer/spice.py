"""ngspice runs"""

import os
import re
import shutil
import subprocess

SPICEINIT = ["set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1"]
ERROR_LINE = re.compile(r"\s*(error|fatal)\b|.*\b(timestep too small|simulation\(s\) aborted)", re.I)


class SpiceError(Exception):
    """A run that failed, said in one line that names its log."""


def error_lines(text):
    return [line.strip() for line in text.splitlines() if ERROR_LINE.match(line)]


def failure(status, text, what, log):
    """The message of a run that exited non-zero or printed an error line, or None."""
    errors = error_lines(text)
    if not status and not errors:
        return None
    return f"{what} failed: {errors[0] if errors else f'exit status {status}'}; see {log}"


def command(arguments, folder, log, env=None):
    """Run a command in folder, keep its output in log, and return its exit status and output."""
    try:
        done = subprocess.run(arguments, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                              errors="replace", env=env)
    except OSError as error:
        raise SpiceError(f"{arguments[0]} could not be started ({error.strerror})") from None
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(done.stdout)
    return done.returncode, done.stdout


def need_ngspice():
    if not shutil.which("ngspice"):
        raise SpiceError("ngspice is not on PATH; install ngspice 45 with XSPICE")


def run(deck, folder, name, outputs=()):
    """Run deck as NAME.sp in folder with the project's .spiceinit, and return its log."""
    need_ngspice()
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / f"{name}.log"

    # Clear the last run's outputs
    # A run whose ngspice writes nothing must then fail on a missing file
    # instead of reading the files of the run before.
    for output in {*outputs, log.name}:
        (folder / output).unlink(missing_ok=True)

    # Write the deck and run it
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    (folder / f"{name}.sp").write_text(deck)
    status, text = command(["ngspice", "-b", f"{name}.sp"], folder, log,
                           os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    message = failure(status, text, f"ngspice on {name}.sp", log)
    if message:
        raise SpiceError(message)
    return text
