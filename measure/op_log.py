"""Fail a run whose operating point fell back to a transient."""

from waveform import MeasureError, locate, run

FALLBACK = "Transient op"


def measure(argv):
    _, path = locate(argv, "run.log")
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    text = path.read_text(errors="replace")
    if "Doing analysis" not in text:
        raise MeasureError(f"{path}: no analysis was run")
    if FALLBACK in text:
        raise MeasureError(f"{path}: the operating point fell back to a transient")
    return {}


if __name__ == "__main__":
    run(measure)
